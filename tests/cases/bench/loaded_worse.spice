* The L_B-like line with 20 fF on its far end: invisible with the far end shorted, large into 50 ohm.
.subckt tfmsl_w5_a160 A B GND
X1 A B GND inductor2 w=5u s=5u d=150u nr_r=1 lead=40u freq=38g
Cfar B GND 20f
.ends tfmsl_w5_a160
