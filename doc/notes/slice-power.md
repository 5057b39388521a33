# Power of the slice at typical

The specification's limit is 0.9 mW at tt (analog supplies, the drivers' boost rail, vref and
vcm), with the plan's budget split per block group. Each attempt below is the sine bench at tt
(`signoff sim signoff/rovlane_sar.toml sine --corner tt`), which prints every group beside the sum.

| attempt | power_mw | comparators | drivers and boost rail | phase_gen and bootstraps | vref | vcm |
|---|---|---|---|---|---|---|
| first circuit, array from its schematic | 1.58 | 0.61 | 0.57 | 0.29 | 0.15 | -0.03 |
| revision: cmpM alone in the MSB cycle, cascoded comparator, 38-device driver, extracted array | 1.24 | 0.60 | 0.17 | 0.35 | 0.16 | -0.03 |
| drivers widened for the MSB move, comparators reset once decided | 1.39 | 0.60 | 0.20 | 0.46 | 0.17 | -0.03 |

The drivers met their share once the ratioed fight in the MID control was gone. The comparators
take 0.79 pJ a firing against 0.5 after three recorded attempts (doc/notes/strongarm-energy.md),
and more input area for offset would raise it to 1.01 pJ. phase_gen's group grew by 0.11 mW in
the last step: the drivers' wider S1 selection gates load the outcome lines, and the series nmos
of the comparator clocks' aoi21, doubled to keep the hold margin at ff_hot, loads the clock lines.
The power row stays open with 1.39 mW as its figure; the comparators' energy and phase_gen's
clock and decode lines are what is left to cut.
