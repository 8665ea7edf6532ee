delis pad-pitch bank, VSS rail rise under eight falling out channels
* ---------------------------------------------------------------------------
* rail_drop.cir    VSS rail rise of a pad-pitch bank
* ---------------------------------------------------------------------------

* bank.inc is written by run.py: resistance set, rail variant, feeds, the
* slot subcircuit, the bank of slots and one .meas per slot
.include bank.inc

* ---------------------------------------------------------------------------
* One via-pitch section of the rail
* ---------------------------------------------------------------------------

* Metal1 rail and Metal4 strap from the west edge to the stack and on to the
* east edge. tap is the Metal1 node at the stack, top the Metal4 node above it.
.subckt section w1 w4 e1 e4 tap top west=2.4 east=2.4
R1w w1  tap {rsh_rail*west/w_rail}
R1e tap e1  {rsh_rail*east/w_rail}
R4w w4  top {rsh_strap*west/w_strap}
R4e top e4  {rsh_strap*east/w_strap}
RV  tap top {r_stack}
.ends

* ---------------------------------------------------------------------------
* Falling out channel
* ---------------------------------------------------------------------------

* The pad charge, q_pad, leaves through the cell's VSS as one pulse per out
* channel, all eight at once. peak follows from the charge and the shape.
.param q_pad = 0.86p
.param peak  = {q_pad/(t_top + (t_ramp + t_ramp)/2)}

.subckt sink tap
I0 0 tap PULSE(0 {peak} 1n {t_ramp} {t_ramp} {t_top} 100n)
.ends

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------

.options noinit
.tran 5p 4n

* ngspice -b runs the analysis once, after this block
.control
set num_threads=1
.endc

.end
