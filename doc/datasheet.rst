rovlane-sar datasheet
=====================

rovlane-sar is a 7-bit, 80 MS/s SAR ADC slice on IHP SG13G2 that resolves two bits per cycle with
pre-charge-free switching. Bootstrapped top-plate switches sample a 2 Vppd differential input onto
two differential cap_cmim DACs, A and B, and three StrongARM comparators decide on them, the middle
one interpolating between A and B. A conversion is one MSB cycle and three 2-bit cycles with no
pre-charge phase. The MSB transition and the set-up of the first thresholds are one move, only one
unit ever goes to the negative reference, and elements moving back toward zero return to common
mode. A SystemVerilog sequencer on sg13g2_stdcell frames the conversion and presents the next DAC
states for every outcome in advance. The slice serves the DSP receiver of an optical-link chip,
alone on slow lanes and as the unit of an eight-way time-interleaved array.

Pins
----

===================================  =========  ===========================================================
pin                                  direction  function
===================================  =========  ===========================================================
vinp, vinn                           in         differential input, 2 Vppd full scale at 0.6 V common mode
vref                                 in         reference, 1.0 V
vcm                                  in         DAC common mode, 0.5 V
vbst                                 supply     1.30 V rail of the drivers' vcm switch gates, fixed over supply
clk_s                                in         sample clock, 80 MHz, sampling on its rising edge
clk_b                                in         bit clock, 480 MHz, rising edges aligned with clk_s
rst_n                                in         active-low reset, asynchronous assertion
code0 .. code6                       out        offset-binary code, code0 the LSB, 0 the most negative input
valid                                out        high for one bit-clock period when a new code is out
vdda_cmp, vdda_drv, vdda_clk         supply     comparators, drivers, phase_gen with the bootstraps
vddd                                 supply     sequencer
vss                                  supply     ground
===================================  =========  ===========================================================

Operating conditions
--------------------

=================================  ==================================================
condition                          value
=================================  ==================================================
supply                             1.08 to 1.32 V (vdda groups and vddd)
temperature                        -40 to 85 C
input source                       100 ohm differential (50 ohm a side), 30 ps edges
reference and common mode          1.0 V through 10 ohm, 0.5 V through 50 ohm
sample clock, bit clock            80 MHz and 480 MHz, 30 ps edges
latency                            code and valid 10.4 ns after the sampling edge
offsets                            no trim
=================================  ==================================================

The corners at which every figure is given are typical (tt, 1.2 V, 27 C), slow and cold (ss,
1.08 V, -40 C, worst-case passives), slow and hot (ss, 1.08 V, 85 C, worst-case passives) and fast
and hot (ff, 1.32 V, 85 C, best-case passives).

Figures
-------

Every figure below comes from one sign-off run of the project, named in the first line of the
tables. Its source says what was simulated. "extracted" is the whole slice in ngspice on
transistors with the drawn DAC array extracted (capacitance only) and the sequencer in d_cosim.
"schematic" is a block on its own from its transistor schematic with junction areas and estimated
wire loads. "model" is the timed real-number model with each block's parameters simulated at the
same corner and seed (capacitances from the extracted array, comparators and drivers from their
schematics). The logic rows come from the sequencer's own bench and its routed design at the
flow's slow and fast corners. A limit marked stretch gates nothing.

.. figures begin

.. figures end

Linearity and spectrum
----------------------

.. image:: plots/linearity.png

DNL and INL from code density of the model at typical with the extracted array's nominal
capacitances, at least 64 hits a code.

.. image:: plots/spectrum.png

A 4096-point coherent spectrum of the model at typical, -1 dBFS near Nyquist.

Reference charge
----------------

.. image:: plots/energy.png

The vref charge of each code's conversion in the model at typical, for the pre-charge-free
sequence and for the conventional sequence on the same array and sampled state. In the
conventional sequence both DACs step to the middle threshold of each new range, a pre-charge step
then sets A a quarter range beyond it and B a quarter range short of it, and an element that must
move back switches to the opposite reference. Elements return to vcm only at the next sample.
charge_ratio is the mean over all 128 codes of the first over the second. Against a conventional
sequence that returns elements to vcm instead, the ratio would be higher.

Area
----

The DAC unit array is drawn: 149 x 177 um (26,373 um²) with its dummy ring. The rest of the slice
is not drawn yet, and its area is estimated from device area alone (gate plus diffusion of every
transistor, and the core of every MIM capacitor), from `python3 scripts/device_area.py`:

=========================  ===============
block                      device area um²
=========================  ===============
bootstraps (2)             1478
drivers (18)               1631
comparators (3)            617
phase_gen                  438
all but the array          4164
=========================  ===============

Wiring, wells and spacing are not in these figures. The sequencer's area comes from its routed
design (see the logic figures).

Layout
------

.. image:: ../layout/dac_array.png

The DAC unit array (`make layout-png`): units placed common-centroid in rows, A and B
interleaved so that their top plates see the same wiring, and a ring of dummy units.

Limitations
-----------

The figures that miss their limit are listed in the tables above and in signoff/pending, each with
its best figure and the notes that record the attempts.
