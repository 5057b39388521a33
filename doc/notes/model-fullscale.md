# Model: full scale above the transistors'

With the parameters of the block runs at the nominal seed, the model's full scale is about 1.5 %
above 2 Vppd at tt and 2.3 % at ss_cold, where the whole slice on transistors with the extracted
array reads 0.56 % and 1.59 % (function bench, CI). In the model 58 of the 128 code centres at tt,
and 91 at ss_cold, convert one code toward mid-scale, while the transistor function bench finds 0
and 3 against its own full-scale line. The model's SNDR and DNL are hardly touched, because a gain
error of this size moves codes near the ends only by a fraction of an LSB.

The difference is what one top plate of about 71 units would show with about 0.6 unit too little
fixed capacitance (ctop). The array deck measures the comparators on the top plates in reset, at
their idle input capacitance, and the p-to-n coupling of the top plates once. Either can leave
ctop short: a comparator's input capacitance while it evaluates is larger than at idle. The
missing part has not been found yet, so it stays listed in signoff/pending.
