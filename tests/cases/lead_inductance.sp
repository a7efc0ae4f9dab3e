lead inductance of the L_B-like line, far end shorted, at 38 GHz
.include ../../models/inductor2.spice
Xleads with_leads 0 0 inductor2 w=5u s=5u d=150u nr_r=1 lead=40u freq=38g
Ileads 0 with_leads dc 0 ac 1
Xbare bare 0 0 inductor2 w=5u s=5u d=150u nr_r=1 lead=0 freq=38g
Ibare 0 bare dc 0 ac 1
.control
ac lin 1 38g 38g
let x_leads = imag(v(with_leads))
let x_bare = imag(v(bare))
echo "x_leads_ohm = $&x_leads"
echo "x_bare_ohm = $&x_bare"
.endc
.end
