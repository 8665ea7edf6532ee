ls_up_dcvs_x1 small-signal input capacitance over the input swing
* ---------------------------------------------------------------------------
* input_capacitance.sp    AC input capacitance at 25 bias points
* ---------------------------------------------------------------------------
* @MODELS@ and @NETLIST@ are filled in by tests/test_char_figures.py. The
* mean over the swing is the quasi-static charge over swing.

.lib @MODELS@/cornerMOSlv.lib mos_tt
.lib @MODELS@/cornerMOShv.lib mos_tt
.include @NETLIST@
.temp 25

VVDD  vdd  0 1.2
VVDDH vddh 0 3.3
VVSS  vss  0 0
VIN   a    0 DC 0 AC 1
XDUT  a y vdd vddh vss ls_up_dcvs_x1
CLOAD y 0 10f
.nodeset v(xdut.c)=3.3 v(xdut.e)=3.3 v(xdut.d)=0

.control
let step = 0
while step le 24
  let level = 1.2 * step / 24
  alter vin dc = level
  ac lin 1 1meg 1meg
  let cin = -imag(i(vin)) / (2 * pi * 1e6)
  echo "point $&step cin = $&cin"
  let step = step + 1
end
.endc
.end
