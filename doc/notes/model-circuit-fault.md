# Model: the planted driver fault that must move charge_ratio

The planted circuit fault must be a slip in a block that stays schematic and must fail
spec:charge_ratio through the model, whose only view of a driver is its block run (final levels,
charge from vref per move, delay and settling). A fault that adds vref charge to every move
raises the conventional sequence's charge as much as the pre-charge-free one's, because the
conventional sequence flips elements between the references, so most candidates lowered the
ratio or left it below 0.6. Each candidate was run with `signoff sim signoff/rovlane_sar.toml
model --corner tt --samples 0` on a patched copy of the project (model figure, schematic drivers).

| slip in cells/dac_driver.sp | charge_ratio at tt | note |
|---|---|---|
| none | 0.484 | nominal of the same run set |
| S1 value of wupp typed 0.6u for 6u (ub's pull-up, break-before-make of the vref pmos) | 0.368 | S1 up-to-down charge 0.84 to 2.14 pC: the flips suffer most |
| S1 value of wmp typed 80u for 8u (vcm gate pull-up) | 0.495 | small shoot-through on returns |
| S1 value of wmn typed 0.7u for 7u (vcm gate pull-down) | 0.495 | mid-to-up charge 0.47 to 0.50 pC |
| vcm switches' source on vref | no value | the MID level creeps toward vbst - vt and fails the driver deck's settling check |
| vcm switches' source on vss | 0.603 | kept |

The fault kept (tests/faults/driver_vcm_to_vss.patch) takes both bottom plates to ground on a
return to common mode, so each move away from MID draws twice the charge from vref, and the
pre-charge-free sequence leaves MID more often than the conventional one. It fails the row at
every corner, but narrowly: 0.6033 tt, 0.6003 ss_cold, 0.6009 ss_hot and 0.6063 ff_hot (same
command at each corner). The runs are deterministic, so the margin holds as long as the blocks
and the model do not change, and a change that lets the fault through fails the faults check.

In the CI run of 324a7e5, after phase_gen's write window and the model's new outcome timing, the
fault fails the row at tt and ff_hot only (0.6024 and 0.6055) and passes it at ss_cold and ss_hot
(0.5989 and 0.5997). The faults check still catches it, since it fails the row at two corners, but
the margin is thinner still.
