Datasheet transient, delays, slews and energy at 100 MHz
* ---------------------------------------------------------------------------
* tran.cir    Edges and supply energy of a 100 MHz square wave
* ---------------------------------------------------------------------------

.include corner.inc
.include dut.inc
.include timing.inc
.include nodeset.inc

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------

* A rises at the start of each cycle, and EN is held high
VA  a  0 PULSE(0 {vdd} {lead} {tr} {tr} {period/2-tr} {period})
VEN en 0 {vdd}

* ---------------------------------------------------------------------------
* 10 fF load
* ---------------------------------------------------------------------------

VVDD  vdd  0 {vdd}
VVDDH vddh 0 {vddh}
XDUT  a en y vdd vddh 0 dut
CL    y 0 10f

* ---------------------------------------------------------------------------
* 50 fF load, on supplies of its own
* ---------------------------------------------------------------------------

VVDD50  vdd50  0 {vdd}
VVDDH50 vddh50 0 {vddh}
XHEAVY  a en y50 vdd50 vddh50 0 dut
CL50    y50 0 50f

.control
tran $&tstep $&tstop 0 $&tmax
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wave.txt v(a) v(y) v(y50) i(vvdd) i(vvddh) i(vvdd50) i(vvddh50)
.endc

.end
