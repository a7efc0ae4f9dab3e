* two varactor fingers on each gate
.subckt vco VCC GND VTUNE OUT
XVP VTUNE g1p VTUNE GND sg13_lv_nmos w=1u l=130n ng=1 m=2 rfmode=1
XRGP g1p vvar GND rppd w=500n l=20u b=0
XVN VTUNE g1n VTUNE GND sg13_lv_nmos w=1u l=130n ng=1 m=2 rfmode=1
XMT0 tail eref GND GND sg13_lv_nmos w=20u l=130n ng=4
.ends vco
