offset: input-referred offset of the front end at gain 64 before trim
* The specification's offset row: the front end's differential output at
* the modulator's input (OUT - VCM), with the inputs shorted (SHORT high,
* both gates on INN at 0 V), divided by the nominal gain 64; code 128
* (mid-scale). Operating point; signoff runs it for 30 mismatch samples at
* the typical corner and holds mean +- 3 sigma within +-5 mV.
* Prints: vos_mv (the row's figure), vout_mv (OUT - VCM).
.param vin_p=0 vin_n=0 short=1
.param t7=1 t6=0 t5=0 t4=0 t3=0 t2=0 t1=0 t0=0
.param s1=0 s8=0 s64=1
* tighter tolerances than the default: the figure is microvolts on nodes
* near 0.9 V (abstol=1e-15 with these was tried: ngspice then accepted an
* operating point 4 uA out of balance at -40 C and 1.98 V)
.option reltol=1e-5 vntol=1e-8
.include fe_fixture.inc
.control
op
let vout_mv = (v(out) - v(vcm))*1e3
let vos_mv = vout_mv/64
echo "vout_mv = $&vout_mv"
echo "vos_mv = $&vos_mv"
.endc
.end
