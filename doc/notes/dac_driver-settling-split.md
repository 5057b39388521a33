# dac_driver: where the settling time of the 50-transistor driver went

The 50-transistor driver took 1.95 ns at ss_cold and 1.57 ns at ss_hot from the deciding strobe
to settled plates (t_loop_ns of the driver bench), against 1.0 ns from s_k plus 0.25 ns for the
decode. The time was split before any cure, on the schematic, with the bench as it stood then
(one driver per segment, the rest of each DAC side lumped on an ideal 0.5 V).

Runs: `signoff sim signoff/rovlane_sar.toml driver --corner ss_cold` and `--corner ss_hot`
(t_loop_ns 1.949 and 1.569), then the same decks (run.sp of those runs) by hand in ngspice with the
driver's internal nodes saved, once as they were and once with rref and rcm at 1 mohm. Times below
count from the deciding strobe (cmpM) crossing vdda/2; the element is S1.

| return to MID from UP (p plate from vref) | ss_cold | ss_hot |
|---|---|---|
| decode in phase_gen, strobe to s0 | 137 ps | 139 ps |
| driver stages, s0 to the vcm nmos gate at 0.9 vdda (storage, vref gate, vss gate, amb, am) | 673 ps | 685 ps |
| slew of botp1 from 1.0 V to 0.6 V | 505 ps | 291 ps |
| tail of botp1 from 0.6 V into its 3.9 mV band | 600 ps | 449 ps |
| tail time constant (20 mV to 6 mV of error) | 172 ps | 144 ps |
| the same with ideal references | 95 ps | 59 ps |
| settled (t_mid_s1_ns) | 1.931 ns | 1.556 ns |
| settled with ideal references | 1.634 ns | 1.278 ns |

The other plate, coming up from vss, passed 0.48 V at 0.95 ns but then followed the vcm node and
settled only at 1.90 ns at ss_cold (1.10 ns with ideal references). The move up to vref
(t_up_s1_ns 1.421 ns at ss_cold) spent 464 ps between s3 and the vref pmos gate reaching vdda/2,
because that gate's inverter had a deliberately weak nmos for break-before-make.

So the return from vref splits into about a third each: the driver's five stages (the vcm nmos
turned on last, behind a three-stage chain and a 175 fF gate); the slew of a plate through an nmos
whose source sits on vcm, so that at 1.08 V and -40 C it has about 0.1 V of overdrive and carries
a saturated current (a 16u nmos, gate at 1.08 V, drain at 1.0 V: 75 uA at ss_cold); and the tail,
of which the shared rcm made 0.3 ns. The vcm node itself moved between 0.444 and 0.558 V at
ss_cold, because the plate coming up from vss (strong nmos) took charge from vcm long before the
plate coming down from vref gave it back, and the 50 ohm of rcm then set the tail. The vref node
moved by at most 1.1 mV, so rref cost little.

The same probe with the gate at 1.3 V instead of 1.08 V gave 955 uA instead of 75 uA at ss_cold
(and 122 ohm instead of 1,012 ohm at 10 mV across, 16u one finger), which is why the cure in
doc/notes/dac_driver-boost-rail.md boosts that gate rather than widening the switch.
