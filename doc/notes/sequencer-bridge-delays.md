# Sequencer: bridge delays, and candidates that came after the next firing

## Bridge delays

The delays of rtl/sar_seq.sp come from the kit's sg13g2_stdcell Liberty, chosen by the param vdd
(slow_1p08V_125C for 1.08 V, typ_1p20V_25C for 1.2 V, fast_1p32V_m40C for 1.32 V). They are read at
table points without interpolation, with a load of 0.0234 pF, an input transition of 0.0966 ns
inside the sequencer and 0.0186 ns at its pins (30 ps edges, 20 to 80%). Liberty delays are taken
between 50% points and transitions between 20% and 80%, so a dac_bridge ramp (0 to 100%) is the
transition divided by 0.6, and its 50% point comes half a ramp after the digital event. Each
d_buffer delay is therefore the Liberty delay less half the ramp and less the 1 ps of the d_cosim
instance, the least that it accepts.

The first circuit's figures were these (times in ps, slow / typ / fast):

| path | slow | typ | fast |
|---|---|---|---|
| input pins, sg13g2_buf_1 A->X, rise / fall (adc_bridge) | 176.7 / 168.3 | 115.3 / 107.9 | 78.1 / 74.3 |
| sg13g2_dfrbp_1 CLK->Q, rise / fall | 429.1 / 398.3 | 286.6 / 261.6 | 194.9 / 182.4 |
| its transition, rise / fall | 160.1 / 130.1 | 103.3 / 79.0 | 66.6 / 54.2 |
| track_en, conv_en, code, valid: d_buffer rise / fall | 294.7 / 288.9 | 199.5 / 194.8 | 138.4 / 136.2 |
| the same, dac_bridge ramp rise / fall | 266.8 / 216.8 | 172.2 / 131.7 | 111.0 / 90.3 |
| sel's fall to the capture clock, inv_1 rise | 172.2 | 127.4 | 93.8 |
| capture clock to cand (dfrbp_1, two mux2_1), rise | 1142.4 | 779.9 | 543.4 |
| the same, fall | 1210.0 | 823.1 | 570.6 |
| cand: d_buffer rise / fall | 1003.7 / 1084.0 | 689.9 / 744.6 | 483.6 / 516.1 |
| cand: dac_bridge ramp rise / fall | 275.3 / 250.0 | 178.0 / 155.0 | 117.7 / 107.0 |

They stand in for the routed design's delays until the flow reports them, and they leave out the
flow's clock-tree insertion delay.

## Candidates after the next firing at 1.08 V

tests/rtl/cosim_seq.sp, run by `make rtl-test`, printed cosim_cand_after_clkb_ns, the time from the
clk_b rise that starts slot 1 to the new candidates' 50% crossing, with sel falling 80 ps after that
rise. It was 1.41 ns at vdd = 1.08 V, 0.98 ns at 1.2 V and 0.71 ns at 1.32 V. The comparators fire
the next decision 1.04 ns after that rise, so at 1.08 V the candidates came about 0.37 ns after the
firing edge, and at 1.2 V 0.06 ns before it. A decision that resolved fast could then select stale
candidates, move the DAC wrongly and correct it later.

The cause was the path after the capture on sel's fall: the port buffer, the clock inverter of a
falling-edge capture, a flip-flop and the two-level outcome multiplexer, about 1.2 ns at the slow
corner.

The capture now happens on dec's rise, with the candidates of all four outcomes computed in advance,
one 4:1 multiplexer and a latch open only while clk_b is high (doc/design.md, Decision capture).
rtl/sar_seq.sp carries that path's delays, and the capture bench measures its margin.
