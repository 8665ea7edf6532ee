Datasheet leakage, one cell per input state
* ---------------------------------------------------------------------------
* leak.cir    Supply currents at DC in each input state
* ---------------------------------------------------------------------------

.include corner.inc
.include dut.inc
.include nodeset.inc

* ---------------------------------------------------------------------------
* Cells named by the state of A, then EN
* ---------------------------------------------------------------------------

VVDD00  vdd00  0 {vdd}
VVDDH00 vddh00 0 {vddh}
VA00    a00    0 0
VEN00   en00   0 0
X00     a00 en00 y00 vdd00 vddh00 0 dut

VVDD01  vdd01  0 {vdd}
VVDDH01 vddh01 0 {vddh}
VA01    a01    0 0
VEN01   en01   0 {vdd}
X01     a01 en01 y01 vdd01 vddh01 0 dut

VVDD10  vdd10  0 {vdd}
VVDDH10 vddh10 0 {vddh}
VA10    a10    0 {vdd}
VEN10   en10   0 0
X10     a10 en10 y10 vdd10 vddh10 0 dut

VVDD11  vdd11  0 {vdd}
VVDDH11 vddh11 0 {vddh}
VA11    a11    0 {vdd}
VEN11   en11   0 {vdd}
X11     a11 en11 y11 vdd11 vddh11 0 dut

.control
op
print i(vvdd00) i(vvddh00) i(vvdd01) i(vvddh01) i(vvdd10) i(vvddh10) i(vvdd11) i(vvddh11)
print v(y00) v(y01) v(y10) v(y11)
.endc

.end
