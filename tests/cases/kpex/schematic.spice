* small cell for the kpex table tests
.subckt vco VCC GND OUT
XQ1 c1 b1 GND GND npn13G2 Nx=10
XL1 c1 VCC GND inductor2 w=5u s=5u d=50u nr_r=1 lead=40u freq=38g
XC1 c1 OUT cap_cmim w=10u l=10u
XR1 b1 GND GND rppd w=1u l=2u b=0
.ends vco
