.subckt complement in out vdda vss

* The auto-zero dummy must turn on only after the switch beside it has opened, so its gate is
* the inverse of the switch gate itself rather than a second level-shifter output, which rises
* about 1.6 ns before phi1 falls.
xmp out in vdda vdda sg13_hv_pmos w=2u l=0.45u ng=1 $ as the level shifter's output stage
xmn out in vss vss sg13_hv_nmos w=1u l=0.45u ng=1 $ as the level shifter's output stage

xcw out vss cparasitic c=5f $ estimated wire beside the amplifier
.ends complement
