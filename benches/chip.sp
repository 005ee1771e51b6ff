* package, reference and trim pins of the chip around hohband
* The supply source and the antenna sit on the board's ground (node 0). VSS and VSSRF reach it through
* bonds of their own, two beside rfin for VSSRF, coupled by kbond where a bench asks for it.
.param kbond=0
lpkg sup pkg 1n
rpkg pkg vdd 0.5
lvss vss vssbond 0.5n
rvss vssbond 0 0.1
lvssrf vssrf vssrfbond 0.3n
rvssrf vssrfbond 0 0.1
kbonds lvss lvssrf {max(kbond, 1e-6)}

* reference and trim drivers on the chip's ground
rref ibias vss 1meg
rtrim2 trimsrc2 trim2 1k
rtrim1 trimsrc1 trim1 1k
rtrim0 trimsrc0 trim0 1k
