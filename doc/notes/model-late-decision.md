# Model: a late last decision at ss_cold carried the next MSB state into the sample

On the block parameters of ss_cold (nominal seed, params.txt from a model/params.py run), the
4,096-point record of model/tb_model.sv gave 36.8 dB where every other corner gave about 42 dB. A
single conversion in the record was 30 LSB wrong, and the 64-point record showed nothing.

The conversion before it had its last decision 3.7 uV from cmpA's threshold, which took 1.29 ns.
Its outcome line rose after clk_b had risen and after trk had risen. The behavioural sequencer had
already presented the first decision's candidates at the start of slot 4, and the model's drivers
took them although trk was high, so the bottom plates sat in the MSB state of a positive input
through tracking and the sampled charge carried it.

Two faults of the model were behind it, and neither is in the slice. The dac_driver's trk input
holds its storage at MID while trk is high, so the model's drivers now ignore outcome lines and
candidate changes while trk is high. The RTL presents the next conversion's candidates only at the
frame clear of slot 5, and the behavioural sequencer now does the same. The same run then gave
42.4 dB on 4,096 points at ss_cold, and the logic bench and the model's tests still passed.
