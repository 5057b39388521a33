# Sequencer: bridge delays of rtl/sar_seq.sp, and the candidates' arrival at 1.08 V

Source: the kit's sg13g2_stdcell Liberty, by the param vdd: 1.08 V -> slow_1p08V_125C, 1.2 V ->
typ_1p20V_25C, 1.32 V -> fast_1p32V_m40C. Read at table points (no interpolation): load 0.0234 pF,
input transition 0.0966 ns inside the sequencer, 0.0186 ns at its pins (30 ps edges, 20-80 %).
Liberty delays are 50 %-50 %, transitions 20-80 %: a dac_bridge ramp (0-100 %) = transition / 0.6
and its 50 % point is half a ramp after the digital event; so d_buffer delay = Liberty delay -
ramp / 2 - 1 ps (the d_cosim delay, the least it accepts).

| path | slow | typ | fast |
|---|---|---|---|
| input pins: sg13g2_buf_1 A->X, rise / fall (adc_bridge) | 176.7 / 168.3 ps | 115.3 / 107.9 | 78.1 / 74.3 |
| sg13g2_dfrbp_1 CLK->Q rise / fall | 429.1 / 398.3 | 286.6 / 261.6 | 194.9 / 182.4 |
| its transition rise / fall | 160.1 / 130.1 | 103.3 / 79.0 | 66.6 / 54.2 |
| -> track_en conv_en code valid: d_buffer rise / fall | 294.7 / 288.9 | 199.5 / 194.8 | 138.4 / 136.2 |
| -> dac_bridge ramp rise / fall | 266.8 / 216.8 | 172.2 / 131.7 | 111.0 / 90.3 |
| cand: inv_1 rise (sel's fall to the capture clock) | 172.2 | 127.4 | 93.8 |
| + dfrbp_1 CLK->Q (larger edge) + mux2_1 S->X + mux2_1 A0->X, out rise | 1142.4 | 779.9 | 543.4 |
| same, out fall | 1210.0 | 823.1 | 570.6 |
| mux2_1 transition rise / fall | 165.2 / 150.0 | 106.8 / 93.0 | 70.6 / 64.2 |
| -> cand: d_buffer rise / fall | 1003.7 / 1084.0 | 689.9 / 744.6 | 483.6 / 516.1 |
| -> dac_bridge ramp rise / fall | 275.3 / 250.0 | 178.0 / 155.0 | 117.7 / 107.0 |

These stand in for the routed design's clock-to-output delays (Architecture §3) until the flow
reports them; the flow's clock tree insertion delay is not in them.

## Open: candidates arrive after the next firing at 1.08 V

Seen: tests/rtl/cosim_seq.sp through `make rtl-test` prints cosim_cand_after_clkb_ns, the time from
the clk_b rise that starts slot 1 to the new candidate's 50 % crossing (sel falls 80 ps after that
rise in the deck): 1.41 ns at vdd 1.08, 0.98 ns at 1.2, 0.71 ns at 1.32. The comparators fire the
next decision 1.04 ns after that rise. At 1.08 V (slow Liberty, 125 C) the candidates come about
0.37 ns after the firing edge; at 1.2 V 0.06 ns before it.

Cause: after the capture on sel's falling edge the path is the port buffer, the clock inverter of a
falling-edge capture, a flip-flop and the two-level outcome tree: about 1.2 ns at the slow corner
(the decision and its capture are kept as the design review case asks; nothing but the outcome
multiplexer follows the capture).

Consequence: a decision that resolves fast (large overdrive, e.g. decision 2 with the input 8 LSB or
more from every threshold) could make the drivers select among stale candidates at ss_hot and
ss_cold, if the driver takes its candidates as soon as the strobes rise. Not fixed here: the
sequencer's contract (capture at sel's fall, candidates standing until the next capture) leaves no
shorter path. Options for the plan: derive the capture clock without an inverter (phase_gen's selb
as a port of the sequencer), give the sequencer's outputs the flow's real figures (85 C, not 125 C,
and sized cells), or let the drivers' selection wait for sel (which rises only when all three
comparators have decided). The function bench at ss_hot and ss_cold with these bridges is the
check.
