# Flow: the transistor side of the sequencer's ports

The constraints in flow/sar_sequencer.sdc take the times at the sequencer's pins from the
comparators and phase_gen on the schematic. They were measured on the capture bench's deck as
`signoff sim signoff/rovlane_sar.toml capture --corner C` writes it (ss_cold, ss_hot, tt and
ff_hot), run again in plain ngspice with extra measures of dec, k1, k0 and the outcome lines,
and once more with the bench's large input raised from 26.25 mV to 0.35 V a side (700 mV
differential, the largest residue that a decision after a near-zero sign decision meets). That
measurement deck is not part of the project.

| time (ps) | ss_cold | ss_hot | tt | ff_hot |
|---|---|---|---|---|
| dec's rise after clk_b's fall, earliest | 1039 | 1063 | 683 | 512 |
| dec's rise after clk_b's fall, latest (1 mV) | 1437 | 1410 | 897 | 663 |
| earliest outcome line after clk_b's fall (700 mV) | 784 | 804 | 515 | 388 |
| earliest outcome line after clk_b's fall (52 mV) | 903 | 910 | 606 | 466 |
| k1 and k0 settled before dec's rise, least | 217 | 216 | 132 | 90 |
| k1 and k0 held after dec's rise, least | 597 | 624 | 507 | 647 |
| outcome line ended after clk_b's rise, latest | 1029 | 1054 | 424 | 311 |
| the same for the fastest decision | 597 | 646 | 368 | 264 |
| dec high, shortest | 732 | 754 | 612 | 712 |

The slow Liberty is paired with the worse of ss_cold and ss_hot, the fast Liberty with ff_hot.
The estimate of about 0.25 ns for the earliest outcome line in doc/design.md (Decision capture)
is not reached in any of these runs. At ss_cold the largest input brings the next outcome line 119 ps earlier than the capture
bench's own 52 mV step, so the bench's cand_margin_ps of 61 ps at ss_cold would be about -58 ps
against a 700 mV decision with the bench's own Liberty paths.

At the slow corners every dec edge comes after clk_b's rise or within 3 ps of it, and the
candidates then reach the latch about 1 ns later, so no candidate waits at the closed latch.
The hold check on the latch opening therefore uses the fastest decision's line end at slow and
the latest line end at fast, where every decision is captured before clk_b rises.

## With the write window and dec seven inverters after decb

phase_gen now ends each outcome line pair two gates after decb (the drivers' write window) and
delays dec by six more inverters, and the sequencer registers its candidates on dec
(doc/notes/sequencer-late-candidates.md). The times were measured again in the same way, on the
capture bench's deck as `signoff sim` writes it with the 1 mV, 52 mV and 700 mV decisions, by a
scratch script that is not part of the project; the constraints take the worse of ss_cold and
ss_hot as slow and ff_hot as fast.

| time (ps) | ss_cold | ss_hot | tt | ff_hot |
|---|---|---|---|---|
| dec's rise after clk_b's fall, earliest | 1248 | 1269 | 804 | 591 |
| dec's rise after clk_b's fall, latest (1 mV) | 1693 | 1661 | 1053 | 763 |
| earliest outcome line after clk_b's fall (700 mV) | 788 | 815 | 512 | 380 |
| k1 and k0 settled before dec's rise, least | 497 | 489 | 311 | 223 |
| k1 and k0 held after dec's rise, least | 178 | 204 | 295 | 498 |
| outcome line pair ended after dec's rise, latest | 128 | 142 | 84 | 54 |
| outcome line high (write window), shortest | 565 | 575 | 368 | 260 |
| dec high, shortest | 650 | 671 | 613 | 719 |

The decode's first outcome line is where it was (788 against 784 ps at ss_cold, 380 against 388 at
ff_hot): the strobes now drive a three-high nmos stack in sb_k's gate and a smaller gate for k1 and
k0 instead of two, and s_k follows sb_k. k1 and k0 now hold for less after dec, because dec comes
later while the comparators still reset at clk_b's rise or just after a late decision.

## With the capture waiting for rdy

phase_gen now takes a decision (capb) once it is decided and the sequencer's rdy has followed the
previous capture, raises dec from capb and the decode delayed through four inverters, resets the
comparators from capb, and ends each window two gates after dec's condition
(doc/notes/phase_gen-late-candidates-window.md). The times were measured again on the capture
bench's deck as `signoff sim` writes it (the routed paths of flow/run.sh, firings of 1 mV, 52 mV
and a late one), once more with the large input at 0.35 V a side (700 mV), and once with rdy held
back (1.7 ns after dec at the slow corners, 2.0 and 1.9 ns at tt and ff_hot) so that the captures
wait for it, by scratch scripts that are not part of the project.

| time (ps) | ss_cold | ss_hot | tt | ff_hot |
|---|---|---|---|---|
| dec's rise after clk_b's fall, earliest (700 mV) | 1215 | 1235 | 781 | 573 |
| dec's rise after clk_b's fall, latest (1 mV) | 1642 | 1610 | 1007 | 727 |
| earliest outcome line after clk_b's fall (700 mV) | 785 | 811 | 511 | 377 |
| k1 and k0 settled before dec's rise, least | 419 | 411 | 262 | 167 |
| k1 and k0 held after dec's rise, least | 238 | 267 | 269 | 491 |
| outcome line pair ended after dec's rise, latest | 432 | 437 | 316 | 220 |
| dec high, shortest | 508 | 541 | 449 | 620 |
| window's end after rdy, less the S2 storage's time to follow (rdy_cover) | 743 | 729 | 436 | 308 |
| rdy after the next firing that leaves the waiting decision's strobes down 0.1 ns before the one after (rdy_by) | 1258 | 1230 | 1512 | 1351 |

At ff_hot the waiting capture's comparators reset at clk_b's rise, not after rdy, so rdy_by there
is a lower bound. The late firing's own dec (2.02, 1.85, 1.11 and 0.79 ns after its firing) is
left out of dec's latest rise: the constraints draw dec for the decisions that do not wait.
