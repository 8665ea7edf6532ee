.. ---------------------------------------------------------------------------
.. eq6_plateau.rst
.. Balance plateau of E and F in ls_up_dcvs_x1
.. ---------------------------------------------------------------------------

===================================
ls_up_dcvs_x1 balance plateau study
===================================

1. Design
=========

The pull-up of ls_up_dcvs_x1 is the clamped DCVS pull-up of "A Novel Low Delay
High-Voltage Level Shifter with Transient Performance Insensitive to Parasitic
Capacitance and Transfer Voltage Level" (section 2, Fig. 2), referred to below
as the paper. The cross-coupled pair MP1 and MP2 sits on VDDH, and MP3 and MP4
connect E and F to the cascode drains C and D. The gates of MP3 and MP4 are on
VSS, so VGNDH = 0 V, and their wells are on VDDH.

When A rises, MN3 pulls C to VSS and E follows through MP3 until MP2 conducts.
F then rises from its rest level and meets E. While D is charged through MP2 and
MP4, E and F stay together at one level, the plateau that section 2 of the
paper calls the Miller plateau. The paper models it with MP1 to MP4 saturated
in Eq. (2) and (3). Eq. (4) is printed with misplaced parentheses in the copy
of the paper that was read, so it was derived again from Eq. (2) and (3). With
VE = VF = V::

    sqrt(b3) (V - VGNDH - Vt) = sqrt(b1) (VDDH - V - Vt)

    V = (r VDDH + VGNDH + (1 - r) Vt) / (1 + r),    r = sqrt(b1 / b3)

Here b1 and b3 are the betas of MP1 and MP3 and Vt is the magnitude of the PMOS
threshold. With r = 1 this is Eq. (6), V = (VDDH + VGNDH) / 2, whatever Vt is.

The sizes that set r are listed below. Mobility and oxide capacitance cancel in
r, so only W/L is needed.

====== ============ ====== ====== ==== ======
device type         W (um) L (um) ng   W/L
====== ============ ====== ====== ==== ======
MP1    sg13_hv_pmos 0.75   0.45   1    1.667
MP3    sg13_hv_pmos 3.00   0.45   2    6.667
====== ============ ====== ====== ==== ======

b1 / b3 = 0.25, so r = 0.5, and with VGNDH = 0 Eq. (4) becomes
V = (VDDH + Vt) / 3. The narrow MP1 against a four times stronger MP3 should
pull the balance point from VDDH/2 down to about VDDH/3.

2. Body effect of MP3
=====================

MP3's source is E, at the balance level, and its well is on VDDH, so MP3 works
with a source-bulk bias of VDDH - V and a threshold Vt3 well above the zero-bias
value. MP1's source is on VDDH with its well, so its threshold Vt1 is the
zero-bias value. With the two thresholds kept apart, Eq. (2) gives::

    V = (r (VDDH - Vt1) + VGNDH + Vt3(VDDH - V)) / (1 + r)

Because Vt3 depends on V, this line is solved by bisection between VGNDH and
VDDH, with Vt3 interpolated in a table of MP3's threshold against its
source-bulk bias. It is reported beside Eq. (4) as a second line. The study's
figure uses Eq. (4) with the zero-bias threshold.

3. Testbench
============

The bench is the command bench ``plateau`` (benches/plateau/run.py). Under
signoff it runs once per corner on the extracted netlist, and the same code runs
for a user with a netlist and a corner as arguments. Every deck runs as one ngspice
process with one thread (the kit's .spiceinit with ``set num_threads=1``) in its
own folder. The decks are the following.

========= ====================================================================================
deck      content
========= ====================================================================================
vthp.cir  one sg13_hv_pmos of MP1's size at zero source-bulk bias and eleven of one finger of
          MP3 (1.5 / 0.45 um) at source-bulk biases of 0 to VDDH in tenths of VDDH, source-gate
          voltage swept from 0 to VDDH in 1 mV steps, source-drain voltage VDDH/2
tran.cir  extracted cell, 10 fF on Y, A rising at 2 ns in 83.3 ps (50 ps from 20% to 80%),
          12 ns with a 5 ps step limit, waveforms written on a 1 ps grid
========= ====================================================================================

The threshold is the source-gate voltage at which the drain current is
100 nA x W/L. A constant-current threshold needs no fit to the square law and is
read the same way at every bias. The source-drain voltage of VDDH/2 is about the
drain bias of MP1 and MP3 on the plateau. The betas are taken from the W/L of
MP1 and MP3 as the bench finds them by their nets in the netlist, so the two
fingers of MP3, which are two devices in the extracted netlist, count as one
device of 3 um.

The plateau is the longest stretch where E and F lie within 0.1 V of each other
and where each of them changes by less than 0.2 V/ns, for at least 200 ps. Its
level is the time mean of (E + F) / 2 over that stretch. The 0.1 V rule is needed
because E keeps falling slowly, at 0.15 V/ns and less, long after F has reached
VDDH. Without it the finder takes that tail (1.243 V at typ, from 2.0 ns to the
end of the run). The bench prints ``error_pct``, which is
100 x (plateau - Eq. (4)) / Eq. (4), for the spec row eq6_plateau. The row is a
stretch row and gates nothing. The bench exits with an error when a simulation
fails, when Y does not reach 90% of VDDH or when no plateau is found.

The figures of section 4 were produced by::

    make build extract
    signoff sim build/plateau.toml plateau --corner typ
    signoff sim build/plateau.toml plateau --corner slow

build/plateau.toml was a copy of signoff/delis.toml with the ``plateau``
[[bench]] entry added, which signoff/delis.toml now holds, so the same commands
run with signoff/delis.toml, and ``signoff run`` prints the row. The runs are
kept in build/signoff/delis.sim.plateau/spec/plateau/. The standalone command
(``make eq6-plateau`` runs it at both corners)::

    .venv/bin/python benches/plateau/run.py build/extracted/ls_up_dcvs_x1.spice typ

and its counterpart for slow gave the same figures, in build/plateau/.

4. Results
==========

The balance levels and the plateau of the extracted cell at each corner are
listed below. Times are taken from A crossing VDD/2.

======================================= ============= ==============
figure                                  typ           slow
======================================= ============= ==============
process, VDD, VDDH, temperature         tt, 1.20 V,   ss, 1.08 V,
                                        3.30 V, 25 C  3.00 V, 125 C
Vthp, MP1 at zero bias (V)              0.619         0.564
b1 / b3                                 0.25          0.25
Eq. (6) (V)                             1.650         1.500
Eq. (4) (V)                             1.306         1.188
plateau of E and F (V)                  1.687         1.553
error_pct, plateau against Eq. (4) (%)  +29.1         +30.7
plateau against Eq. (6) (%)             +2.2          +3.5
plateau start / end (ns)                0.77 / 1.29   1.15 / 2.16
Eq. (4), Vt3 at MP3's bias (V)          1.687         1.565
Vt3 at that bias (V)                    1.190         1.129
plateau against that line (%)           -0.03         -0.7
======================================= ============= ==============

The plateau lies 29% to 31% above Eq. (4) and only 2% to 4% above Eq. (6).
The cell behaves as if its betas were equal, although MP3 is four times
stronger than MP1. When MP3's threshold is taken at its own source-bulk bias,
Eq. (4) meets the plateau within 1% at both corners.

MP3's threshold rises steeply with its source-bulk bias, as the table below
from vthp.cir shows. On the plateau MP3 sees 1.61 V at typ and 1.45 V at slow.

=========== =========== =========== ============ ============
Vsb / VDDH  Vsb typ (V) Vt3 typ (V) Vsb slow (V) Vt3 slow (V)
=========== =========== =========== ============ ============
0           0.00        0.626       0.00         0.569
0.2         0.66        0.887       0.60         0.835
0.4         1.32        1.103       1.20         1.052
0.5         1.65        1.201       1.50         1.150
0.6         1.98        1.294       1.80         1.243
1.0         3.30        1.633       3.00         1.579
=========== =========== =========== ============ ============

5. Limits of the agreement
==========================

The body effect of MP3 accounts for almost all of the gap between Eq. (4) and
the plateau. It raises Vt3 by 0.56 V at both corners, and Eq. (4) with one
zero-bias threshold for both devices cannot follow that.

The close agreement of the second line depends on the threshold criterion.
Both lines move by about a third of a common shift of the thresholds, and the
constant-current rule sets that shift. The figures below were obtained with
1 uA x W/L in place of 100 nA x W/L, by the standalone command with
``--criterion 1e-6 --out build/plateau_1ua`` at each corner.

================================ ========== ==========
figure at 1 uA x W/L             typ        slow
================================ ========== ==========
Vthp (V)                         0.821      0.813
Eq. (4) (V)                      1.374      1.271
error_pct (%)                    +22.8      +22.2
Eq. (4), Vt3 at MP3's bias (V)   1.742      1.627
plateau against that line (%)    -3.2       -4.6
================================ ========== ==========

The second line is therefore good to a few percent and not to the 1% of
section 4. Eq. (2) is a long-channel square law, and this study does not
separate its error from the choice of criterion.

The plateau is not flat. Over the plateau at typ E falls from 1.697 V to
1.674 V while F rises from 1.666 V to 1.720 V, and at slow E falls from 1.573 V
to 1.540 V while F rises from 1.520 V to 1.591 V. The reported level is their
mean. Applying the finder to the same waveforms with a slope limit of 0.1 V/ns
or 0.4 V/ns and a meeting tolerance of 0.05 V or 0.2 V moved the level by at most
2.7 mV at typ and 0.3 mV at slow. A copy of tran.cir with a 1 ps step limit moved
it by less than 0.02 mV.

MP1 and MP2 stay saturated on the plateau, because E and F are within 0.1 V of
each other, so the source-drain voltage of each is within 0.1 V of its
source-gate voltage. MP3 stays saturated, because C is at most 31 mV at typ and
39 mV at slow, far below Vt3.
MP4 does not stay saturated to the end. D rises from 0.06 V to 1.24 V over the
plateau at typ and from -0.01 V to 1.32 V at slow, and MP4, at the same bias as
MP3, leaves saturation once D passes about 1.19 V (typ) or 1.13 V (slow). The
plateau ends at about that point, when the balance of Eq. (2) no longer holds.

The level does not depend on the wiring, while the duration does. The
standalone command on the schematic, with ``schematics/ls_up_dcvs_x1.spice``
as the netlist and ``--out build/plateau_schematic``, gives 1.682 V at typ and
1.549 V at slow, within 5 mV of the extracted cell. Its plateau lasts 0.38 ns at
typ and 0.69 ns at slow, against 0.52 ns and 1.0 ns extracted. This is as Eq. (8)
of the paper expects, since the charging time there grows with the capacitance
on D, and the wiring adds to it.

Only the A-rising edge was run. On that edge Y crosses VDDH/2 0.42 ns (typ) and
0.81 ns (slow) after A, before the plateau begins, so the plateau delays the
recovery of D and F rather than Y. The mirrored plateau of the A-falling edge,
while C is charged, lies on the cell's slow edge and was not measured here.

6. The paper's figures
======================

The paper's figures come from a 0.5 um high-voltage CMOS process at 40 V and
are given below as context only. They are not pass marks for this cell.

================================= ============== ====== ============================ ======================================
design                            process        VDDH   figure                       source
================================= ============== ====== ============================ ======================================
conventional clamped DCVS shifter 0.5 um HV-CMOS 40 V   20 ns transfer delay, tt     the paper, section 4
shifter with inverse Schmitt      0.5 um HV-CMOS 40 V   1.3 ns transfer delay, tt    the paper, section 4
trigger
ls_up_dcvs_x1, extracted          SG13G2         3.3 V  413 ps A rising,             ls_up_dcvs_x1 schematic sizing
                                                        1457 ps A falling, typ       study, section 9
ls_up_dcvs_x1, extracted          SG13G2         3.3 V  0.52 ns plateau, typ         section 4 of this study
ls_up_dcvs_x1, extracted          SG13G2         3.0 V  1.0 ns plateau, slow         section 4 of this study
================================= ============== ====== ============================ ======================================
