.. ---------------------------------------------------------------------------
.. datasheet.rst
.. Datasheet of the delis level-shifter library
.. ---------------------------------------------------------------------------

================
delis datasheet
================

1. Library
==========

delis is a level-shifter cell library for the IHP SG13G2 process. Its cells
carry logic between the 1.2 V core supply (VDD) and the 3.3 V I/O supply (VDDH)
of a pad-ring I/O bank. The cells built so far are listed below.

============== ================================= ============ ============= ===================================
cell           function                          input domain output domain frame
============== ================================= ============ ============= ===================================
ls_up_dcvs_x1  Y = A, cascoded DCVS up-shifter   VDD          VDDH          pad-pitch block, 80 um by 15.12 um
ls_up_ist_x1   Y = A, DCVS with IST buffers      VDD          VDDH          pad-pitch block, 80 um by 15.12 um
ist_hv         Y = !A, inverse Schmitt trigger   VDDH         VDDH          block, 8.32 um by 4.98 um
iso_and_lv     Y = A & EN, isolation AND         VDD          VDD           row cell, 2.40 um by 3.78 um
============== ================================= ============ ============= ===================================

The kit's own up-shifter, sg13g2_LevelUp of the sg13g2_io library, is measured
on the same testbench and shown beside both up-shifters as the reference.

2. Operating conditions
=======================

Every figure is given at the two corners below. The kit's models are taken from
the mos_tt and mos_ss sections of cornerMOSlv.lib and cornerMOShv.lib.

====== ======= ======= ======== ========
corner process VDD (V) VDDH (V) temp (C)
====== ======= ======= ======== ========
typ    tt      1.20    3.30     25
slow   ss      1.08    3.00     125
====== ======= ======= ======== ========

Both up-shifters need VDD whenever VDDH is up. With VDD off, the latch node that
A held low floats, so Y drifts to an undefined level and the cell draws far more
from VDDH than its leakage.

The input A is driven by an ideal source from VSS to VDD with a slew of 50 ps
from 20% to 80%, which is a linear ramp of 83.3 ps from 0% to 100%. Y is loaded
with 10 fF unless a figure names 50 fF. EN of iso_and_lv is held at VDD, except
in the leakage states that name EN low. Each threshold is taken against the
supply of the pin's own domain, so a delay of an up-shifter runs from 50% of VDD
at A to 50% of VDDH at Y. The figures are defined as follows.

======================= ===========================================================================
figure                  definition
======================= ===========================================================================
tpLH, tpHL              50% of A to 50% of Y, for A rising and A falling. A 100 MHz square wave
                        follows 10 ns with A low, the first cycle is taken as lead-in, and the
                        greatest delay of the next three cycles is given.
rise and fall mismatch  \|tpLH - tpHL\|, computed before rounding, so it can differ by 1 ps from
                        the difference of the rounded delays
energy per cycle        energy drawn from each supply source over the same three cycles, divided by
                        three. It contains the charge of the load and the leakage, and it does not
                        contain the energy delivered by the source that drives A.
leakage                 current drawn from each supply source at the DC operating point of each
                        input state, with no load on Y
highest toggle rate     highest rate of a square wave on A at which Y comes within 10% of both of
                        its rails in every cycle, judged over 16 cycles after 1 ns with A low and 8
                        cycles of lead-in
output slew             20% to 80% of Y, greatest of the same three cycles as the delays
======================= ===========================================================================

The highest toggle rate is searched by bisection on a log scale between 100 MHz
and 5 GHz. 100 MHz must pass and 5 GHz must fail, and eight bisection steps
follow, so the search ends on a pair of rates 1.5% apart. The figure is the
higher rate that passed, rounded down to 1 MHz. A cell that fails at 100 MHz is
shown as failing there, and one that passes at 5 GHz is shown as above 5 GHz.
Near 5 GHz the input ramps take up most of each half period, which limits the
bench rather than the cell.

3. Testbench and netlists
=========================

The figures of sections 4 and 5 (both up-shifters and the kit's cell) were made
by one run of the testbench benches/datasheet/run.py, with ngspice-45, on four
cores, on the compact layouts of repair F4 after ``make build extract``::

    taskset -c 0-3 .venv/bin/python benches/datasheet/run.py build/datasheet \
        --cell ls_up_dcvs_x1 --cell ls_up_ist_x1 --cell sg13g2_LevelUp -j 4

The run took 1.7 minutes. The figures of the first layouts, which stood one
device per column along the frame, come from the same command run on those
layouts before repair F4, and they are given once, beside the new figures in
section 5.2.

The figures of section 6 (iso_and_lv) come from an earlier run of the same
testbench on every cell of that time (``taskset -c 0,1 .venv/bin/python
benches/datasheet/run.py build/datasheet``). iso_and_lv has not changed since,
and it was not run again. ``make datasheet`` runs the testbench on every cell. Each ngspice run has its own run
folder under build/datasheet with the kit's .spiceinit and one thread, and the
runner writes every figure and the list of its trials to results.json there.
Every transient has a fixed step limit (10 ps at 100 MHz, 1/200 of the period
in the toggle runs), no run is limited by time, and no figure depends on a
random draw. The decks are listed below.

========== =============================================================================
deck       content
========== =============================================================================
tran.cir   four cycles at 100 MHz after 10 ns with A low, one cell with 10 fF and one
           with 50 fF on supplies of their own
leak.cir   one cell per state of A and EN at DC, each on supplies of its own
toggle.cir one cell with 10 fF and a square wave at the rate under test
========== =============================================================================

The DC operating point of a DCVS latch is set with .nodeset to the state that A
selects, because ngspice can otherwise settle the latch in the false state. The
leakage run also checks that Y sits within 10% of the expected rail in every
state, so a false state fails the run.

The netlists are the following.

============== ==========================================================================
cell           netlist
============== ==========================================================================
ls_up_dcvs_x1  extracted with parasitics (Magic, through ``signoff extract``), written
               to build/extracted/ls_up_dcvs_x1.spice by ``make build extract``
ls_up_ist_x1   extracted with parasitics in the same way, build/extracted/ls_up_ist_x1.spice
iso_and_lv     extracted with parasitics in the same way, build/extracted/iso_and_lv.spice
sg13g2_LevelUp pre-layout, subcircuit sg13g2_LevelUp of the kit's sg13g2_io CDL, read from
               the kit at run time
============== ==========================================================================

The extracted netlists of the run were made by ``make build extract`` from the
sources of the run. The kit's CDL needs two changes before ngspice can read it, and the runner makes them in the run folder (build/datasheet/netlists),
never in the kit:

* Every MOSFET is an M line, while the kit's ngspice models are subcircuits, so
  each M line is turned into an X call of sg13_lv_nmos, sg13_hv_pmos and so on
  with its nodes and parameters unchanged.
* The NMOS bulks are on the node sub!, which the ptap1 line XR0 (207 ohm) ties to
  vss. The ptap1 line is dropped and sub! is merged into vss, because the
  extracted netlists of our cells take the NMOS bulk from VSS directly and the
  tap resistance carries only junction leakage.

The kit cell's pins i, o, vdd, iovdd and vss are connected as A, Y, VDD, VDDH
and VSS.

4. ls_up_dcvs_x1
================

4.1 Design
----------

ls_up_dcvs_x1 is the clamped DCVS up-shifter of "A Novel Low Delay High-Voltage
Level Shifter with Transient Performance Insensitive to Parasitic Capacitance
and Transfer Voltage Level" (section 2, Fig. 2) with its output domain
referenced to VSS. A thin-oxide inverter on VDD gives A_N, thin-oxide switches
pull the cascode sources down, thick-oxide cascodes gated by VDD protect them,
and a cross-coupled thick-oxide pair with series pull-ups latches the nodes C
and D at VDDH. Three inverters on VDDH turn C into Y: a small one keeps the load
on C low, and the last one drives the output. ls_up_ist_x1 has the same output
stage with a wider first NMOS. The ports are listed below.

==== ========= ====== ================================
pin  direction domain use
==== ========= ====== ================================
A    input     VDD    data in
Y    output    VDDH   data out, Y = A
VDD  supply    VDD    1.2 V core supply
VDDH supply    VDDH   3.3 V I/O supply
VSS  ground           common ground of both domains
==== ========= ====== ================================

4.2 Switching figures
---------------------

The switching figures of ls_up_dcvs_x1 are given in section 5.2 beside those of
ls_up_ist_x1 and the kit's sg13g2_LevelUp, from the run of section 3.

ls_up_dcvs_x1 switches 70 ps later than the kit's cell on its rising edge at
typ (618 ps against 548 ps) and 1.8 times slower on its falling edge (1166 ps
against 634 ps). Y falls when A falls, D is pulled low, and F follows only
through MP4 with its threshold raised by the body effect, so E and F meet on a
plateau near VDDH/2 while MP1 charges C through MP3. The slow falling edge also
sets the highest toggle rate. The compact layout took 574 ps off that edge at
typ and 927 ps at slow, because C and D carry less wiring, and the output stage
of section 5.1 moved 68 ps onto the rising edge. Its output slews are 61 ps and
45 ps at 10 fF and 166 ps and 122 ps at 50 fF at typ, below the kit's at both
loads and both corners.

4.3 Leakage
-----------

The currents drawn from each supply at DC are listed below in pA, from the run
of section 3.

============== ============== ================ =================== ================= ==================
corner         input state    ls_up_dcvs_x1    ls_up_dcvs_x1       sg13g2_LevelUp    sg13g2_LevelUp
                              VDD (pA)         VDDH (pA)           VDD (pA)          VDDH (pA)
============== ============== ================ =================== ================= ==================
typ            A low          178.1            86.2                169.7             1.2
typ            A high         82.3             86.5                154.3             0.6
slow           A low          209.0            806.4               713.1             91.8
slow           A high         779.5            798.1               1761.3            41.2
============== ============== ================ =================== ================= ==================

5. ls_up_ist_x1
===============

5.1 Design
----------

ls_up_ist_x1 is the up-shifter of the same paper (section 3.2, Fig. 9). Its
DCVS core has its own sizes, and a buffer of one ist_hv and one hv inverter sits
in each cross-coupling path: D drives the buffer whose output VG drives MP1, and
C drives the buffer whose output VH drives MP2. Each ist_hv switches early on its
input edge, so the pull-up that must turn off is cut before its node has
finished moving and the other pull-up turns fully on. The cell has the pins of
ls_up_dcvs_x1 in the same places and the output stage of section 4.1, except
that MO1's NMOS is 4.5 um wide rather than 3.0 um. That lowers the first
inverter's switching level, so Y's falling edge takes less of C's slow rise, and
it balances the two edges over both corners. Its sizes and the variants they
were chosen from are in doc/studies/ist_core_sizing.rst.

5.2 Switching figures
---------------------

The figures below were made by the run of section 3 on the extracted netlists of
both up-shifters and on the kit's pre-layout CDL of sg13g2_LevelUp. Each
up-shifter has two columns, the compact layout of repair F4 (new) and the first
layout (first). The goals are the targets of the delis architecture, section 10
(Targets), for ls_up_ist_x1. They are the library's aims and not pass marks, and
the output slew goal is the kit's cell on this run. The delays and the mismatch
at 50 fF come from the second instance of the same run.

============================ ========== ========== =========== =========== ============== ===========
figure at typ                ist_x1     ist_x1     dcvs_x1     dcvs_x1     sg13g2_LevelUp goal
                             new        first      new         first
============================ ========== ========== =========== =========== ============== ===========
tpLH, 10 fF (ps)             677        709        618         550         548            300 or less
tpHL, 10 fF (ps)             745        1299       1166        1740        634            300 or less
rise and fall mismatch (ps)  68         590        548         1190        87             30 or less
tpLH / tpHL, 50 fF (ps)      764 / 817  802 / 1382 705 / 1238  640 / 1821  655 / 755
mismatch, 50 fF (ps)         52         580        532         1182        100
energy per cycle, VDDH (fJ)  2738.2     3504.4     1135.8      1363.4      777.4          400 or less
energy per cycle, total (fJ) 2762.5     3540.4     1150.6      1394.8      796.2
highest toggle rate (MHz)    1244       902        537         339         786            1200
slew rise / fall, 10 fF (ps) 61 / 44    76 / 68    61 / 45     67 / 63     111 / 127      111 / 127
slew rise / fall, 50 fF (ps) 167 / 121  181 / 144  166 / 122   173 / 138   207 / 221      207 / 221
============================ ========== ========== =========== =========== ============== ===========

The same figures at slow are listed below.

============================ =========== =========== =========== =========== ============== ===========
figure at slow               ist_x1      ist_x1      dcvs_x1     dcvs_x1     sg13g2_LevelUp goal
                             new         first       new         first
============================ =========== =========== =========== =========== ============== ===========
tpLH, 10 fF (ps)             1249        1250        1092        986         1331           720 or less
tpHL, 10 fF (ps)             1237        2124        1898        2825        1254           720 or less
rise and fall mismatch (ps)  12          874         806         1839        77             40 or less
tpLH / tpHL, 50 fF (ps)      1387 / 1341 1397 / 2247 1229 / 2001 1126 / 2944 1518 / 1441
mismatch, 50 fF (ps)         47          851         772         1818        77
energy per cycle, VDDH (fJ)  2268.7      2883.3      903.8       1085.8      718.3          400 or less
energy per cycle, total (fJ) 2287.7      2912.0      915.5       1111.5      733.4
highest toggle rate (MHz)    570         616         324         208         372            750
slew rise / fall, 10 fF (ps) 96 / 65     119 / 102   94 / 67     104 / 94    205 / 195      205 / 195
slew rise / fall, 50 fF (ps) 261 / 179   284 / 214   261 / 179   271 / 205   367 / 339      367 / 339
============================ =========== =========== =========== =========== ============== ===========

The kit's figures of this run agree with the kit's figures in the target table
of the delis architecture (section 10) within 1 ps, 1 fJ and 3 MHz. The slow
toggle goal is 750 MHz, as in that table (the datasheet of step 5 gave 600 MHz).

The compact layout takes 554 ps off the slow edge of ls_up_ist_x1 at typ and
887 ps at slow, and its mismatch falls from 590 ps to 68 ps at typ and from 874
ps to 12 ps at slow, within the slow goal. The delays are still more than twice
the goals of 300 ps and 720 ps, and both edges are now as slow as each other
(Y's fall waits for C's rise through MP1 and MP3, and its rise waits for C to
fall far enough to trip the low first inverter). It toggles at 1244 MHz at typ,
above the 1.2 GHz goal and the kit's 786 MHz, and at 570 MHz at slow, below the
750 MHz goal but above the kit's 372 MHz. Its VDDH energy is 22% lower than the
first layout's and still 3.5 times the kit's, because while A rises MN1 pulls C
down against MP1 fully on until D's buffer turns MP1 off, and each edge switches
two ist_hv stages on slowly moving inputs. Both output slews stay below the
kit's at 10 fF and 50 fF at both corners.

The paper gives 20 ns for its conventional shifter and 1.3 ns for its proposed
one, in a 0.5 um high-voltage process shifting to 40 V. Those figures are
context for the topology and not a comparison with this process.

5.3 Leakage
-----------

The currents drawn from each supply at DC are listed below in pA, from the run
of section 3.

============== ============== ================ ===================
corner         input state    ls_up_ist_x1     ls_up_ist_x1
                              VDD (pA)         VDDH (pA)
============== ============== ================ ===================
typ            A low          305.7            172.6
typ            A high         82.3             172.9
slow           A low          233.1            1627.2
slow           A high         779.5            1625.9
============== ============== ================ ===================

5.4 PRBS7 jitter
----------------

PRBS7 (x^7 + x^6 + 1, seed all ones) drives A with 50 ps edges and Y carries
10 fF. Each run starts from the DC state, runs two periods of 127 bits and
measures the second, each cell in its own ngspice process with a 50 ps step
limit. The mean delays are those of the measured period. The data-dependent
jitter (DDJ) is the peak-to-peak spread of the delays of one edge sense, the
larger of the two, so it leaves out the rise and fall mismatch, which is given
apart. The total jitter (TJ) is the peak-to-peak spread of every delay of both
senses, so it holds the mismatch. A cell that loses an edge gives no figure, and
the number of lost edges of the 64 in the period is shown instead.

At the bank's rate of 200 Mb/s the compare bench (benches/compare/bench.py,
signoff's bench compare) gives the figures below. It also prints the figures of
the locked rows ist_delay (the slower mean edge), ist_mismatch and ist_energy
(energy drawn from VDDH over the measured period, per output cycle), and the
gains are judged by the rows ist_skew_gain and ist_ddj_gain, which ask for 1 ps
or more of each.

=========================== ============ ============= ============ =============
figure at 200 Mb/s          ls_up_ist_x1 ls_up_dcvs_x1 ls_up_ist_x1 ls_up_dcvs_x1
                            typ          typ           slow         slow
=========================== ============ ============= ============ =============
tpLH / tpHL (ps)            677 / 745    618 / 1171    1249 / 1238  1097 / 1911
rise and fall mismatch (ps) 68.3         552.3         11.5         814.5
DDJ, rise / fall (ps)       0.4 / 1.6    2.4 / 15.7    0.8 / 4.1    15.2 / 45.5
lost edges                  0            0             0            0
VDDH energy per cycle (fJ)  2739.2       1139.7        2270.7       910.9
skew gain (ps)              484.1                      803.1
DDJ gain (ps)               14.0                       41.3
=========================== ============ ============= ============ =============

The figures above are those of ``signoff sim signoff/delis.toml compare
--corner typ`` and ``--corner slow`` on the compact layouts, and signoff's own
run in CI gives the rows' values. At typ the delays and energy of ls_up_ist_x1
agree with those of the datasheet bench of section 3 within 1 ps and 1 fJ, and
those of ls_up_dcvs_x1, whose nodes E and F drift between edges, within 5 ps and
4 fJ. A test (tests/test_compare_figures.py) compares the two benches on the
schematics of both up-shifters at typ on a short pattern. The edges of
ls_up_ist_x1 lie within 5% of each other there, so the schematic of
ls_up_dcvs_x1, whose falling edge is the slower by more than half, is the case
that shows a swapped edge. The 50 ps step limit was chosen by benches/compare/step_study.py,
whose output crossings over the first 28 bits agreed within 0.12 ps
(ls_up_ist_x1, typ) and 0.63 ps (ls_up_dcvs_x1, slow) with a 1 ps run on the
first layouts. That study was not run again on the compact ones.

At 500 Mb/s and 1 Gb/s the same measure gives the table below, from ``taskset
-c 4,5 .venv/bin/python benches/compare/rates.py --out build/compare/rates
--jobs 2`` (the command of ``make compare-rates``), which took 6.6 minutes.
These are figures and gate nothing.

================ ============ ============= ============== ============ ============= ==============
figure           ls_up_ist_x1 ls_up_dcvs_x1 sg13g2_LevelUp ls_up_ist_x1 ls_up_dcvs_x1 sg13g2_LevelUp
                 typ          typ           typ            slow         slow          slow
================ ============ ============= ============== ============ ============= ==============
500 Mb/s
tpLH / tpHL (ps) 677 / 744    603 / 1157    547 / 634      1240 / 1233  941 / 1830    1308 / 1247
mismatch (ps)    67.5         553.2         87.1           6.9          888.4         60.7
DDJ (ps)         2.1          31.5          0.2            18.6         323.0         38.2
TJ (ps)          69.1         588.0         87.2           20.1         1148.1        86.0
1 Gb/s
tpLH / tpHL (ps) 664 / 739    lost 20       532 / 634      lost 21      lost 35       lost 42
mismatch (ps)    75.2                       102.4
DDJ (ps)         26.0                       30.8
TJ (ps)          94.2                       117.9
================ ============ ============= ============== ============ ============= ==============

ls_up_ist_x1 now carries 1 Gb/s at typ, where the first layout lost 28 edges,
with 26.0 ps of DDJ and 94.2 ps of total jitter against goals of 20 ps and 50
ps. At slow it loses 21 edges, so the goals of 40 ps and 80 ps are not met, and
the kit's cell loses 42. The kit's total jitter at 1 Gb/s and typ, 117.9 ps,
agrees with the 117 ps that the architecture's target table gives for the same
CDL, and its DDJ of 30.8 ps with the 31 ps given there.

5.5 Ripple tolerance and short pulses
-------------------------------------

The ist_tran bench (section 7.2) also drives ls_up_ist_x1 with ramps of A, a
ramp that stops and turns back at mid-rail and a monotonic rippled ramp, judged
against the cell's own DC switching levels of A (0.627 V rising and 0.615 V
falling at typ, 0.595 V and 0.549 V at slow). No stray output pulse was found at
typ or slow in the run of ``taskset -c 4,5 .venv/bin/python
benches/ist_tran/run.py -j 2`` on the extracted compact layouts, which took 7.3
minutes. The ripple tolerance of ls_up_ist_x1 is listed below beside that of
the first layout. A figure given as "or more" means that no amplitude of the
bench's list made Y cross 50% more than once per ramp.

================ ================ ================ ================ ================
ripple frequency compact typ      compact slow     first typ        first slow
================ ================ ================ ================ ================
100 MHz          60 mV            100 mV or more   100 mV or more   100 mV or more
400 MHz          40 mV or more    40 mV or more    40 mV or more    40 mV or more
1 GHz            80 mV or more    80 mV or more    80 mV or more    80 mV or more
================ ================ ================ ================ ================

At typ a 100 MHz ripple of more than 60 mV on a slow ramp of A now makes Y
cross twice. The compact cell's switching level of A lies 12 mV apart for the
two directions at typ, where the first layout's lay at 0.615 V both ways.

``make short-pulse`` (benches/short_pulse/run.py) drives the extracted cell with
single pulses of both polarities from the DC state, at typ, slow and cross_low.
The widths of its list are 20, 30, 50, 70, 100, 150, 200, 300, 500, 700, 1000,
1500 and 2000 ps. Widths are taken at 50% of VDD, with edges of 50 ps from 0 to
100%. In its run on the compact layout (``taskset -c 0-5 .venv/bin/python
benches/short_pulse/run.py -j 6``, 1.1 minutes) Y settled at the level of the
final A after every pulse, and the supply current, averaged over 1 ns with gear
integration 50 ns after the pulse, stayed within 11.9 nA (VDDH) and 2.2 nA (VDD)
of the operating point of that state. Y followed a high pulse of 500 ps and a
low pulse of 700 ps at typ, of 1000 ps and 1500 ps at slow, and of 1500 ps and
1000 ps at cross_low. The first layout followed a high pulse of 500 ps and a low
pulse of 1500 ps at typ, of 700 ps and 2000 ps at slow, and of 1000 ps and 1500
ps at cross_low, and stayed within 14 nA and 2.6 nA. In both layouts the next
shorter width of the list left Y where it was.

6. iso_and_lv
=============

6.1 Design
----------

iso_and_lv is a NAND2 followed by an inverter in the VDD domain, drawn on the
kit's CoreSite with the kit's rail widths, so that it abuts the kit's standard
cells. EN low clamps Y low. The ports are listed below.

==== ========= ====== ==========================
pin  direction domain use
==== ========= ====== ==========================
A    input     VDD    data in
EN   input     VDD    enable, Y is low while EN is low
Y    output    VDD    data out, Y = A & EN
VDD  supply    VDD    1.2 V core supply
VSS  ground           ground
==== ========= ====== ==========================

6.2 Switching figures
---------------------

The figures of the arc from A to Y with EN high are listed below. They were
made by the run of section 3
(``taskset -c 0,1 .venv/bin/python benches/datasheet/run.py build/datasheet``, the earlier run named in section 3)
on the extracted netlist. The cell has no VDDH pin, so every figure of VDDH is
not applicable, and the architecture gives no goal for this cell.

============================ ======= =======
figure                       typ     slow
============================ ======= =======
tpLH (ps)                    99      149
tpHL (ps)                    83      122
rise and fall mismatch (ps)  17      28
energy per cycle, VDD (fJ)   27.1    22.1
highest toggle rate (MHz)    4561    2928
slew rise, 10 fF (ps)        52      81
slew fall, 10 fF (ps)        40      65
slew rise, 50 fF (ps)        210     326
slew fall, 50 fF (ps)        157     260
============================ ======= =======

At 4561 MHz the half period is 110 ps, of which the input ramp takes 83 ps, so
the typ toggle rate describes the cell with a nearly triangular input.

6.3 Leakage
-----------

The current drawn from VDD at DC in each state of A and EN is listed below in
pA, from the same run.

=============== ======= =======
input state     typ     slow
=============== ======= =======
A low, EN low   99.7    478.7
A low, EN high  96.7    562.0
A high, EN low  94.8    550.4
A high, EN high 121.3   993.8
=============== ======= =======

7. ist_hv
=========

7.1 Design
----------

ist_hv is the inverse Schmitt trigger of "A Novel Low Delay High-Voltage Level
Shifter with Transient Performance Insensitive to Parasitic Capacitance and
Transfer Voltage Level" (section 3.1, Fig. 6) with twelve thick-oxide devices on
VDDH. It is placed as a subcell in ls_up_ist_x1, where it takes C or D as its
input. A six-device Schmitt trigger gives S, and S selects the threshold of a
six-device inverter, so Y falls early (at Vth_L) on a rising input and rises
early (at Vth_H) on a falling one. Its sizes and their reasons are given in
doc/studies/ist_sizing.rst. The ports are listed below.

==== ========= ====== ================================
pin  direction domain use
==== ========= ====== ================================
A    input     VDDH   data in
Y    output    VDDH   data out, Y = !A
VDDH supply    VDDH   3.3 V I/O supply
VSS  ground           ground
==== ========= ====== ================================

7.2 Thresholds and ripple tolerance
-----------------------------------

The thresholds of the extracted compact cell are listed below. They come from
``make ist-thresholds`` (benches/ist_dc/run.py, DC sweeps of A up and then down)
and obey condition (11) of the paper at both corners. The first layout's
extracted netlist gave the same thresholds to the millivolt. The other corners
are given in the sizing study.

============================= ======= =======
figure                        typ     slow
============================= ======= =======
Vth_ST_L, S rises (V)         0.879   0.811
Vth_L, Y falls (V)            1.220   1.141
Vth_H, Y rises (V)            1.898   1.739
Vth_ST_H, S falls (V)         2.283   2.069
least gap of condition (11)   342 mV  331 mV
============================= ======= =======

While the Schmitt half holds, Y follows an inverter without hysteresis, so a
ripple on a slow input that crosses the active threshold more than once is
passed to Y. The ripple tolerance below is the largest peak-to-peak sine ripple
on a 100 ns ramp, from a fixed list of amplitudes and in each of four phases,
for which Y crosses 50% once per ramp. It was made by benches/ist_tran/run.py
(the ist_tran deck, which also drives ls_up_ist_x1, section 5.5) on the
extracted netlists and gates nothing. On the same run no stray output pulse was
found on ramps of 1 ns to 100 ns, on ramps that stop short of mid-rail or past
it and turn back, or on ramps with a monotonic 50 mV ripple.

The compact layout is given beside the first one, whose wiring was twice as
large and which passed a ripple at 400 MHz and 1 GHz only at a larger
amplitude.

================ ============== ============== ============== ==============
ripple frequency compact typ    compact slow   first typ      first slow
================ ============== ============== ============== ==============
100 MHz          150 mV         100 mV         150 mV         150 mV
400 MHz          50 mV          100 mV or more 80 mV          80 mV
1 GHz            60 mV          60 mV          100 mV         100 mV
================ ============== ============== ============== ==============

7.3 Switching figures
---------------------

The delays and the input capacitance below are read from the committed Liberty
files (section 8). Delays run from 50% of A to 50% of Y, both of VDDH.

================================= ======= =======
figure                            typ     slow
================================= ======= =======
tpLH at 50 ps, 3 fF (ps)          98      149
tpHL at 50 ps, 3 fF (ps)          68      101
tpLH at 50 ps, 10 fF (ps)         187     288
tpHL at 50 ps, 10 fF (ps)         126     199
tpLH at 1 ns, 1 fF (ps)           80      153
tpHL at 1 ns, 1 fF (ps)           -18     73
input capacitance of A (fF)       9.8     9.5
================================= ======= =======

Because the cell switches away from mid-rail, its delay from 50% of a slow input
is short and can be negative. At 1 ns and typ, A crosses Vth_L about 0.22 ns
before it reaches 50%, so Y falls 18 ps before A reaches 50% with 1 fF on the
compact layout, and this is the one negative point of the committed tables.
The Liberty format holds it. The first layout, with twice the wiring, gave 25
ps there, and a first, wider sizing of the cell gave -27 ps.

7.4 Static current
------------------

The current drawn from VDDH at DC, from the quiescent bench on the extracted
cell (``signoff sim signoff/delis.toml quiescent --corner typ`` and ``--corner
slow``), is listed below in pA.

=========== ======= =======
input state typ     slow
=========== ======= =======
A low       0.25    36
A high      0.29    69
=========== ======= =======

8. Timing tables
================

The Liberty files in lib/ hold the characterised tables of each cell at both
corners (delis_typ_1p20V_3p30V_25C.lib and delis_slow_1p08V_3p00V_125C.lib,
written by ``make char``). Delay and slew are 5 by 5 tables over input slews of
10 ps to 1 ns and loads of 1 fF to 100 fF (80 fF for iso_and_lv and 50 fF for
ist_hv), with the same
thresholds as this datasheet. Every edge of the tables starts from the DC state
that the input before it sets. signoff's arcs check simulates the same netlists
again and holds the tables to 5% or 2 ps.

The table values at 50 ps and 10 fF are listed below beside the switching
figures of sections 5.2 and 6.2. They were read from the committed Liberty
files, written by ``make char`` on the compact layouts, by bilinear
interpolation (delis.char.liberty).

=========================== ============== ============== ============== ==============
figure at 50 ps, 10 fF      Liberty typ    bench typ      Liberty slow   bench slow
=========================== ============== ============== ============== ==============
ls_up_dcvs_x1 tpLH (ps)     629            618            1129           1092
ls_up_dcvs_x1 tpHL (ps)     1251           1166           2024           1898
ls_up_dcvs_x1 slew r/f (ps) 61 / 44        61 / 45        95 / 66        94 / 67
ls_up_ist_x1 tpLH (ps)      677            677            1249           1249
ls_up_ist_x1 tpHL (ps)      750            745            1246           1237
ls_up_ist_x1 slew r/f (ps)  61 / 43        61 / 44        96 / 65        96 / 65
iso_and_lv tpLH (ps)        99             99             149            149
iso_and_lv tpHL (ps)        82             83             122            122
=========================== ============== ============== ============== ==============

The delays of ls_up_dcvs_x1 in the Liberty files are 2% to 7% longer than on
the 100 MHz bench. E and F keep drifting towards their DC levels (about 0.9 V)
for far longer than a bit, and from the DC state the contention at the next
edge is the strongest, so the Liberty files give the slowest case, and the
bench gives the case of an edge 5 ns after the one before. ls_up_ist_x1 drives
MP1 and MP2 from its buffers rather than from E and F, so its Liberty delays and
bench delays agree within 1%. The Liberty internal energy at 50 ps and 10 fF at
typ is 498 fJ rising and 604 fJ falling for ls_up_dcvs_x1, which with the
load's C V^2 of 109 fJ makes 1211 fJ per cycle against 1151 fJ on the bench, and
1269 fJ and 1385 fJ for ls_up_ist_x1, which make 2763 fJ against 2763 fJ. For
iso_and_lv, whose nodes settle within a bit, the Liberty gives 3.6 fJ rising
and 9.1 fJ falling at typ, which with C V^2 of 14.4 fJ makes 27.1 fJ, as on the
bench.

9. Area and wiring
==================

Each cell's drawn device region is the box around its diffusion, poly and well
shapes (Activ, GatPoly and NWell), which compares like for like with the kit's
cell, whose frame holds only its devices. The regions of the up-shifters and
the kit's cell were measured by the run of section 3 from build/gds and from
the kit's sg13g2_io GDS, that of ist_hv by the same function in its sizing
study, and that of iso_and_lv by the earlier run named in section 3. The first
layouts' regions come from the same measure before repair F4. The aims are
those of the delis architecture, section 10.

============== ========================== ======================= ======================= =========
cell           frame (um)                 device region, compact  device region, first    aim (um2)
============== ========================== ======================= ======================= =========
ls_up_dcvs_x1  80.00 by 15.12 (pad pitch) 16.84 by 11.46, 193 um2 50.32 by 12.22, 615 um2 150
ls_up_ist_x1   80.00 by 15.12 (pad pitch) 24.09 by 14.61, 352 um2 64.70 by 12.55, 812 um2 250
ist_hv         8.32 by 4.98 (block)       8.05 by 4.71, 37.9 um2  8.35 by 9.47, 79.1 um2  50
iso_and_lv     2.40 by 3.78 (5 sites)     2.88 by 4.32, 12.4 um2
sg13g2_LevelUp                            4.75 by 20.04, 95.2 um2
============== ========================== ======================= ======================= =========

The device region of iso_and_lv is larger than its frame, because its well and
its tap diffusion run across the cell edges into the rows it shares with its
neighbours. ls_up_dcvs_x1 now takes twice the kit's region and ls_up_ist_x1 3.7
times. The pull-down switches and cascodes of both are sized for the contention
at the cross corner, and the VDD and VDDH wells of the pad-pitch cells stand a
well gap apart, which the kit's cell does not have to keep. ls_up_ist_x1 adds
its two ist_hv blocks, which cannot stand under the pull-up chain's bars, and a
pull-down twice as wide.

The wiring below is signoff's pex figure, the sum of every extracted capacitor
of the cell with about 35 fF between the frame's supplies in each pad-pitch
cell, from the ``signoff run signoff/delis.toml`` of repair F4. The input
capacitance of A is that of the committed typical Liberty. The first layouts'
figures are those of the signoff run and Liberty before repair F4.

============== ============ ============ ========= ============ ============ =========
cell           wiring (fF)  wiring (fF)  goal (fF) A cap. (fF)  A cap. (fF)  aim (fF)
               compact      first                  compact      first
============== ============ ============ ========= ============ ============ =========
ls_up_dcvs_x1  50.35        81           50        12.0         23           10
ls_up_ist_x1   71.53        129.7        65        18.6         27           10
ist_hv         6.45         13.4         7         9.8
============== ============ ============ ========= ============ ============ =========

ls_up_dcvs_x1 misses its wiring goal by 0.35 fF, taken by the 14.3 um of Metal4
that carries Y back to the left end of the pad's pin span, where the row and
the bank expect it. ls_up_ist_x1 misses its goal by 6.5 fF, and the input
capacitance of A misses its aim in both up-shifters, because MN1 and the input
inverter load A directly. Each missed goal and aim stands in signoff/pending
with its figure.
