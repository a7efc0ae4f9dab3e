* vco-like cell for the extraction writer's tests
.subckt vco VCC GND VTUNE OUT
XQ1 c1 b1 e1 GND npn13G2 Nx=10
XL1 c1 VCC GND inductor2 w=5u s=5u d=70u nr_r=1 lead=40u freq=38g
XCD c1 d1 cap_cmim w=9u l=9u
XLO d1 OUT GND inductor2 w=14u s=5u d=33u nr_r=1 lead=40u freq=38g
XVP VTUNE g1p VTUNE GND sg13_lv_nmos w=1u l=130n ng=1 m=2 rfmode=1
XVN VTUNE g1n VTUNE GND sg13_lv_nmos w=1u l=130n ng=1 m=2 rfmode=1
.ends vco
