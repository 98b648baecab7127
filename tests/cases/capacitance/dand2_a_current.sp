clDAND2 A capacitance while CK is high, by constant-current charging
* ----------------------------------------------------------------------------
* dand2_a_current.sp    clDAND2 A charged by a current source, CK high
* ----------------------------------------------------------------------------

* C = I t / VDD, with t the time that A takes from 0 V to VDD (the whole
* swing, not 10% to 90%) and B high. At tt, 10.3 uA takes A to 1.2 V in
* about 161 ps, the 0% to 100% time of a straight ramp of 96.6 ps slew.
.include corner.spi
.include clDAND2.spice

.param current=10.3u
.param release=3n
.csparam current={current}
.csparam open={release+2p}
.csparam start={release+2.5p}
.csparam full={vdd}

XDUT A B CK Y VDD 0 clDAND2
CY   Y 0 1f
VVDD VDD 0 {vdd}
VB   B   0 {vdd}
VCK  CK  0 PWL(0 0 1n 0 1.1n {vdd})

* A switch holds A at 0 V while CK rises and the stack settles, and opens
* just before the current steps on. A voltage source behind a resistor would
* charge A along an RC curve rather than a straight current ramp.
.model clamp sw vt=0.6 vh=0.1 ron=1 roff=1e12
VHOLD HOLD 0 PWL(0 {vdd} {release} {vdd} {release+1p} 0)
SHOLD A 0 HOLD 0 clamp
IA    0 A PWL(0 0 {release+2p} 0 {release+3p} {current})

.control
set num_threads=1
tran 0.5p 3.4n 0 0.5p

* charge time from the middle of the current step
meas tran released find v(a) at=$&open
meas tran reach when v(a)=$&full rise=1
let ramp = reach - $&start
let capacitance = $&current * ramp / $&full
echo "released_v = $&released"
echo "ramp_s = $&ramp"
echo "capacitance_f = $&capacitance"
quit
.endc

.end
