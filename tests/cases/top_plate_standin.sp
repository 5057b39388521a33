* stand-in for dac_array with known top-plate capacitances (the test sets the parameters)
.subckt dac_array tap tan tbp tbn
+ bap10 ban10 bap11 ban11 bap12 ban12 bap20 ban20 bap21 ban21 bap22 ban22
+ bap30 ban30 bap31 ban31 bap32 ban32 bbp10 bbn10 bbp11 bbn11 bbp12 bbn12
+ bbp20 bbn20 bbp21 bbn21 bbp22 bbn22 bbp30 bbn30 bbp31 bbn31 bbp32 bbn32 vcm vss
Cap tap bap10 {cap_ap - 100f}
Can tan ban21 {cap_an}
Cbp tbp bbp32 {cap_bp - 100f}
Cbn tbn vss {cap_bn}
Ccouple tap tbp 100f
.ends dac_array
