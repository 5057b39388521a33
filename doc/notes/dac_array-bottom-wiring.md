# DAC unit array: bottom-plate wiring capacitance

The first layout placed the Metal4 tracks of a column at a fixed 0.5 um pitch, so that the tracks
of ap and an (and of bp and bn) ran side by side under the whole array. The extracted layout
showed 104 fF between bap10 and ban10 and 118 fF between bbp10 and bbn10, and 230 to 260 fF of
wiring on each S1 bottom-plate net, against the 30 fF that the schematic estimated
(`signoff run signoff/dac_array.toml --only lvs,pex`, extracted netlist summed by net). Because
the p and n plates of an element move in opposite directions, that coupling loads both drivers
twice over.

The tracks of a column are now spread over the plate's width (1.8 um pitch where a column has four
tracks, 0.5 um where it has twelve) and drawn at the minimum Metal4 width of 0.2 um, and the buses
below the array are 1 um apart. The S1 nets now carry 112 to 126 fF, the S2 nets 62 to 96 fF and
the S3 nets 15 to 41 fF, still several times the schematic's 30, 10 and 4 fF. What remains is the
coupling between tracks of a column and from each track to the plates of the other halves above
it, which this style of routing (every track under its own column, down to one edge) keeps.
Moving the tracks out of the plates' shadow would couple them to the top plates instead. The
figures are listed in dac_array-layout.md for the driver's settling budget.
