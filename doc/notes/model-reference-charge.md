# Model: reference charge against the transistor sine

Under the transistor sine bench's conditions at tt the whole slice draws 0.168 mW from vref
(p_ref_mw, extracted array, CI). The model at tt draws 1.898 pC a conversion with the
pre-charge-free sequence, averaged over the 64 codes that the transistor sine produced, which is
0.152 mW at 80 MS/s and 1.0 V. The average over all 128 codes is the same to 0.01 %, because the
energy-versus-code curve is flat to within about 15 % of its mean. The model is therefore about 10 %
below the transistors. In the first circuit vref delivered about 47 Cu·V a conversion against
22.7 Cu·V counted on ideal capacitors, so most of the gap is closed by taking each driver's own
charge per move from its block run (overlap, junctions and the bottom-plate parasitic) and the
real top-plate and element capacitances.

The remaining 10 % is not explained yet. Effects the model leaves out, each a candidate: the
charge of moves that the routed candidates make late and then correct (none is expected at tt,
where the candidates reach the drivers 0.95 ns after clk_b's rise, before the next firing), the
full-scale error of the model (doc/notes/model-fullscale.md), which moves the top plates' swing, and
the difference between the driver deck's held top plate and the moving top plate of the slice for
the driver's own overlap charge. The figures come from the CI run of commit f809fa3
(model/tt/charge.txt and sine/tt/sine.dat of `signoff run`).
