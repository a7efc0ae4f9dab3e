* both halves' buffer and collector line, as spirelay writes them in build/spice/vco.spice
.subckt vco VCC GND VTUNE OUT1P OUT1N OUT2P OUT2N
XQ1P c1p b1p e1p GND npn13G2 Nx=10
XQ3P c3p vb2 c1p GND npn13G2 Nx=10
XLC1P c3p VCC GND inductor2 w=5u s=5u d=70u nr_r=1 lead=40u freq=38g
XCCP c3p GND cap_cmim w=8u l=8u
XQ1N c1n b1n e1n GND npn13G2 Nx=10
XQ3N c3n vb2 c1n GND npn13G2 Nx=10
XLC1N c3n VCC GND inductor2 w=5u s=5u d=70u nr_r=1 lead=40u freq=38g
XCCN c3n GND cap_cmim w=8u l=8u
.ends vco
