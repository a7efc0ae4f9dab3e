nmos: diode-connected sg13_lv_nmos, gate-source voltage and a copy's current at 0.2 V against drain current density
.include corner.inc
.param width=20u
.csparam width={width}

* CORNER RECORD
Vsupply supply 0 {vcc}
Btemperature temperature 0 v=temper

* DIODE
Idrain 0 drain dc 1m
Xnmos drain drain 0 0 sg13_lv_nmos w={width} l=0.13u ng=4 m=1

* COPY
* The VCO's tail units run at about the tank voltage, far under the diode's Vds.
Vcopy copy 0 0.2
Xcopy copy drain 0 0 sg13_lv_nmos w={width} l=0.13u ng=4 m=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* CORNER RECORD
op
let temp = v(temperature)
let vcc = v(supply)
setscale temp
wrdata corner.dat vcc

* RESULT VECTORS
setplot const
compose density values 5 10 20 30 40 60 80 120
let vgs = 0*density
let ratio = 0*density

* CURRENT SWEEP
* density is drain current over total width in uA/um, which is A/m.
let index = 0
while index < length(density)
  let setting = density[index]*width
  alter idrain dc = $&setting
  op
  let vgs[index] = v(drain)
  let ratio[index] = -i(vcopy)/setting
  let index = index + 1
end

* OUTPUT
setplot const
setscale density
wrdata nmos.dat vgs ratio
.endc
.end
