ls_up_dcvs_x1 supply charge of one output edge, second simulation for the Liberty energy
* ---------------------------------------------------------------------------
* energy_edge.sp    Supply charge of one edge by .meas
* ---------------------------------------------------------------------------
* @MODELS@, @NETLIST@, @BEFORE@, @AFTER@ and the latch levels are filled in
* by tests/test_char_figures.py.

.lib @MODELS@/cornerMOSlv.lib mos_tt
.lib @MODELS@/cornerMOShv.lib mos_tt
.include @NETLIST@
.temp 25

VVDD  vdd  0 1.2
VVDDH vddh 0 3.3
VVSS  vss  0 0
* 40 ps from 20% to 80%, a 66.7 ps ramp from 0.1 ns
VIN   a    0 PWL(0 @BEFORE@ 0.1n @BEFORE@ 0.166667n @AFTER@)
XDUT  a y vdd vddh vss ls_up_dcvs_x1
CLOAD y 0 10f
.nodeset v(xdut.c)=@C@ v(xdut.e)=@C@ v(xdut.d)=@D@

.option method=gear reltol=1e-4
.tran 1p 4.1n 0 10p
.meas tran q_vdd  integ i(vvdd)  from=0.1n to=4.1n
.meas tran q_vddh integ i(vvddh) from=0.1n to=4.1n
.meas tran y_end  find v(y) at=4.1n
.end
