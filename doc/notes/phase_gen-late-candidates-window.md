# phase_gen: a late decision's candidates came after the next write window had closed

## Fault

With the candidates registered on dec and each outcome line closing 0.14 ns after its own dec, a
decision late enough at ss_cold (cmpM's strobe 1.01 ns after its clock, dec 1.84 ns after it)
sent its candidates to the drivers 1.24 ns after dec's pin, 0.2 ns after the next decision's
outcome line had risen and 0.35 ns before that line ended. The S2 drivers' storage nodes (a 1 um
transmission gate on about 15 fF) did not follow the last of them in that time, so decision 2
moved DAC A and DAC B to the MSB state's neighbours instead of its own next state, and decisions 3
and 4 compared against the wrong thresholds.

## Bench

The function bench now ends in three more levels about the MSB threshold, -0.5, -0.05 and
+0.05 mV, after the eight within 1 mV of a threshold (`signoff sim signoff/rovlane_sar.toml
function --corner C`, schematic blocks, extracted array, the design before the fix):

| corner | -0.5 mV | -0.05 mV | +0.05 mV | bad_codes |
|---|---|---|---|---|
| ss_cold | 63 | 68 | 64 | 1 |
| ss_hot | 63 | 64 | 64 | 0 |

The capture bench got firings 5 to 7: in firing 5 cmpA and cmpB decide large inputs of opposite
sign and cmpM their 1 uV mean (ss corners), so its decision comes about 1.3 ns after the firing,
as late as the next firing still comes; firings 6 and 7 decide fast. One S2 driver takes a
candidate that changes on every capture after the routed latest candidate path, and the rows
cand_setup and late_setup are the end of the next s3 window less the time its storage node reaches
80 % of the supply. With the phase_gen of f29f7f7 in this bench at ss_cold (run outside the
sign-off tool), firing 5's dec came 2.12 ns after its firing and the driver's storage never
reached 80 % in firing 6's window: late_setup has no value and the bench fails; cand_setup was
485 ps.

## Cause

Nothing made the next decision's window last until the previous decision's candidates were in:
it closed a fixed few gates after its own dec, and its own dec did not wait for them. The margin
in the documents (1.18 ns from dec to the candidates, the next line open 0.56 ns longer) held for
a 1 mV decision only; each 20 ps of regeneration later at ss_cold took 20 ps of it.

## Fix

The capture waits for the candidates, and the window waits for the capture:

- The sequencer has a port rdy that toggles at every capture on a flip-flop of its own, cleared
  with the frame. phase_gen toggles its own copy on dec (a master-slave pair of latches cleared
  while conv_en is low and clk_s high), and ready = (tog == rdy).
- capb = not(decided and (ready or capb held)): the decision is taken once an outcome is
  decided and the previous capture's candidates are out, and stays taken until the comparators
  reset. The comparators' flags and dec follow capb: dec = nor(decb through four inverters,
  capb), so k1 and k0 lead dec by 0.41 ns at the slow corners and 0.17 ns at ff_hot.
- The write window ends two gates after dec's condition instead of two gates after the decode,
  at most 0.44 ns after dec at the slow corners and 0.22 ns at ff_hot, still before the earliest
  new candidate (0.88 and 0.37 ns after dec at the slow and fast Liberty).
- "decided" (wc) is a nand4 of the decode's four n-lines, one gate from them, so that capb and
  the flags come as soon as decb did before and a late decision's comparators still reset before
  the next firing.

A driver now follows a late candidate within the window of the decision that selects it, and the
decision after that compares against the DACs' own next state.

Routed (`flow/run.sh`, slow / typical / fast Liberty, 5% derate): worst setup slack -0.029 /
-0.012 / -0.010 ns, all on k1 and k0 into the candidate flip-flops (the candidate pins meet the
next earliest outcome line with +0.063 ns at the slow Liberty, where they missed by 0.061 ns
before), hold +0.099 / +0.172 / +0.114 ns; the latest candidate pin 1.11 / 0.71 / 0.48 ns after
dec's, the earliest 0.88 / 0.56 / 0.37 ns; rdy leaves its pin 0.90 / 0.57 / 0.38 ns after dec's
at the earliest, and with phase_gen's cover (0.73 / 0.44 / 0.31 ns) it comes 398 / 211 / 157 ps
after the latest candidate's ramp has ended (flow/bridge_delays.py); sequencer power 3.11 mW at
typical (3.26 before).

## Attempts

| attempt | change | result |
|---|---|---|
| 1 | every outcome line held until ready (the line opens on the strobes and ready) | capture bench at ss_cold: every decision waited for rdy, which came 1.33 ns after dec, and dec to rdy to the next line to dec took 2.12 ns against the 2.08 ns bit cycle, so each decision came later than the one before. Not kept. |
| 2 | lines on the strobes, the capture waiting for ready, the flags on capb, wc an inverter of decb | the late decision's comparators reset 0.2 ns later than before and merged with the next firing (firing 6 raised no line, capture bench, ss_cold). wc from the n-lines (nand4) restored the reset. |
| 3 | rdy kept after every candidate by the flow's hold repair (a minimum output delay on rdy) | the resizer inserted nothing on the output port (RSZ-0064) and rdy stayed 0.3 ns before the latest candidate at the slow Liberty; the relation is now rdy plus phase_gen's measured cover, checked from the reports. |
| 4 | four inverters more on rdy inside phase_gen, for more cover | not needed once the cover was measured with captures that wait (0.71 ns at the slow corners); removed. |
| 5 | window's end from dec through an inverter pair | 0.54 ns after dec at ss_cold and 0.3 ns to re-open after a late decision; a nor2 copy of dec's condition (XDEW) and a 12 um pmos in XWC1 brought it to 0.43 ns. |
| 6 | dec 0.07 ns later at the slow corners (a 3 um pmos stack in its nor2, a 0.75/1.5 um last delay inverter), to lead k1 and k0 by 0.48 ns instead of 0.41 | the routed candidate pins then missed by 0.104 ns, the stage-to-candidate path by 0.023 ns and k0's by 0.006 ns at the slow Liberty, and k1 and k0 held only 0.17 ns; moving dec moves the miss from one side to the other, as before. Not kept. |

## Costs and what it leaves

The earliest outcome line after a firing is where it was (785 against 788 ps at ss_cold, 377
against 380 ps at ff_hot, 700 mV decisions). The window ends later after dec (0.44 against 0.14
ns at the slow corners), so the earliest candidate's hold margin is smaller (cand_hold_ps at
ff_hot 98 against 325 ps). k1 and k0 lead dec by 0.41 ns at the slow corners against
0.49 ns before, and their routed setup to the candidate flip-flops misses by 0.029 ns at the slow
Liberty and 0.010 ns at the fast with the derate (flow_setup stays in signoff/pending). At tt
and ff_hot a cmpM input of 1 uV raises both of cmpM's strobes past the decode's threshold, and two
outcome lines rise (capture bench); that is the strobe buffers' known weakness
(doc/notes/strongarm-ff_hot-double-strobe.md), not mended here, and the capture bench gives cmpM
30 uV there.

## Runs

CI run of d17b99e (clean clone; schematic blocks, extracted array, the routed delays of this
change): function bad_codes 0 at tt, ss_cold, ss_hot and ff_hot with the eleven levels near a
threshold, settle 0.34 / 0.98 / 0.50 / 0.19 mV; capture cand_setup 495 / 705 / 701 / 347 ps,
late_setup 503 / 515 / 626 / 342 ps, cand_hold 159 / 330 / 322 / 98 ps (tt / ss_cold / ss_hot /
ff_hot); sine 42.84 / 42.34 / 42.35 / 43.64 dB. The sine at ff_hot ran through in that run; with
earlier phase_gen versions it had stopped on a time step too small, whose cause was not found.
Analog power at tt 1.965 mW (phase_gen and bootstraps 0.68 against 0.59 mW).

