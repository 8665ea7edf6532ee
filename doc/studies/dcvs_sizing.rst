.. ---------------------------------------------------------------------------
.. dcvs_sizing.rst
.. Schematic sizing study of ls_up_dcvs_x1
.. ---------------------------------------------------------------------------

=====================================
ls_up_dcvs_x1 schematic sizing study
=====================================

1. Design
=========

ls_up_dcvs_x1 is the clamped DCVS up-shifter of the inverse-Schmitt-trigger
paper (section 2, Fig. 2) with its output domain referenced to VSS. A low-voltage
inverter on VDD makes A_N. MN1 and MN2 pull the cascode sources N1 and N2 down,
and the thick-oxide cascodes MN3 and MN4, gated by VDD, keep N1 and N2 below
VDD - Vth. MP3 and MP4 have their gates on VSS and pass the low level of C and D
up to E and F, where the cross-coupled pair MP1 and MP2 latches. An hv inverter
on VDDH turns C into Y, so Y = A. The schematic is schematics/ls_up_dcvs_x1.spice.

C and D swing from rail to rail and rest at the rails. E and F fall only to about
1.2 V within a bit and to 0.87 V to 0.99 V at DC, because MP3 and MP4 pass a low
level through a grounded gate with their n-well at VDDH.

2. Sizes
========

The chosen sizes are listed below. MP1 = MP2, MP3 = MP4, MN1 = MN2 and
MN3 = MN4, and ls_up_ist_x1 reuses the core sizes unchanged.

======== ============ ======== ======== ==== ========== =====================================================
device   type         W (um)   L (um)   ng   W/ng (um)  reason
======== ============ ======== ======== ==== ========== =====================================================
MI_N     sg13_lv_nmos 1.0      0.13     1    1.0        drives only the MN2 gate and MI_P's drain
MI_P     sg13_lv_pmos 2.0      0.13     1    2.0        twice MI_N, so A_N rises about as fast as it falls
MN1, MN2 sg13_lv_nmos 4.0      0.13     2    2.0        strong enough that the hv cascode limits the stack, leakage under 3 nA
MN3, MN4 sg13_hv_nmos 6.0      0.45     2    3.0        weakest stack device (gate at VDD only), sized for the cross_low contention
MP3, MP4 sg13_hv_pmos 3.0      0.45     2    1.5        four times MP1, so E sags far enough to turn MP2 on and F falls quickly
MP1, MP2 sg13_hv_pmos 0.75     0.45     1    0.75       small enough that the pull-down wins even with MP1's gate at VSS at cross_low
MO_N     sg13_hv_nmos 1.0      0.45     1    1.0        twice MO_P, lowers the inverter threshold so the slow rise of C is caught early
MO_P     sg13_hv_pmos 0.5      0.45     1    0.5        drives 10 fF from a fast falling C, smallest width per finger allowed
======== ============ ======== ======== ==== ========== =====================================================

The total drawn width is 32 um, and every width per finger lies between 0.5 um
and 4 um.

The slow edge is Y falling. A falls, D is pulled low, and F follows only through
MP4, a source follower with a raised threshold. E and F then meet on a plateau
near VDDH/2 while MP1 charges C through MP3, and the output inverter waits for C.
A wider MP1 shortens that edge but weakens the pull-down on the other edge, and a
wider MN3 adds drain capacitance to C and lengthens it again. The sizes above were
taken where the pull-down still wins with MP1 fully on at cross_low (section 7),
which costs some speed on the slow edge against a wider MP1.

3. Bench conditions
===================

Every figure comes from the runner benches/dcvs_sizing/run.py, which runs one
ngspice process per deck with one thread, at most two at a time, each in its own
run folder. The figures of this study were produced by::

    python3 benches/dcvs_sizing/run.py build/dcvs_sizing

``make dcvs-sizing`` runs the same command with the project's venv. The runner prints the tables of sections 4 and 7 and writes every figure to
results.json in the output folder. The decks are the following.

============== ===============================================================================
deck           content
============== ===============================================================================
tran.cir       10 fF on Y, input 0 to VDD with 50 ps from 20% to 80% (83.3 ps ramp), 5 ns bits
op.cir         one cell per input state on its own supplies, latch state set by .nodeset
contention.cir A high against the latch, F held at its DC rest level or at VSS, VDD swept
============== ===============================================================================

The transient runs a 10 ns lead-in at A low, then the bits 1010 (100 MHz square
wave), four ones, four zeros and 1010, 90 ns in all with a 5 ps step limit. Delays
are taken from 50% of VDD at A to 50% of VDDH at Y on the second 100 MHz cycle,
and the VDDH energy is integrated over that cycle (one rise and one fall). The
levels are read 10 ps before the end of each bit. The kit models are included
with .lib of the process section of cornerMOSlv.lib and cornerMOShv.lib, and the
mismatch runs use the ``*_mismatch`` sections.

4. Delays and energy
====================

The delays and the VDDH energy per cycle at each corner are listed below. tpLH is
A rising to Y rising, and the worst column is the slowest of all ten edges of the
pattern.

============== ======= ==== ==== ====== ====== ====== ======== ==========
corner         process VDD  VDDH temp   tpLH   tpHL   worst    E_VDDH
                                 (C)    (ps)   (ps)   (ps)     (fJ/cycle)
============== ======= ==== ==== ====== ====== ====== ======== ==========
typ            tt      1.20 3.30 25     345    1136   1148     757
slow           ss      1.08 3.00 125    639    1831   1865     602
fast           ff      1.32 3.60 -40    220    745    750      958
cross_low      sf      1.08 3.60 125    652    1105   1120     960
cross_low_cold sf      1.08 3.60 -40    455    842    850      921
cross_high     fs      1.32 3.00 -40    276    1584   1602     639
============== ======= ==== ==== ====== ====== ====== ======== ==========

The rising edge meets its goals (300 ps at typ is missed by 45 ps, 720 ps at slow
is met), but the falling edge is 3.8 times the typ goal and 2.5 times the slow
goal, so the rise and fall mismatch is 791 ps at typ and 1192 ps at slow. The VDDH
energy is 757 fJ at typ against the 400 fJ goal, close to the kit's
sg13g2_LevelUp (778 fJ). Both shortfalls come from the E and F plateau of
section 2, where MP2 still conducts while MP4 pulls F down, and no sizing of this
topology removes it. It is the reason for ls_up_ist_x1. The VDD energy is 12 fJ
to 19 fJ per cycle.

5. Levels
=========

The levels reached 10 ps before the end of each 5 ns bit, and at DC, are listed
below. The within-bit figures are the worst over the ten edges of the pattern,
which include bits after runs of four. C and D are symmetric to each other, and
so are E and F.

============== ============= ============= ============= ============= ============= =============
corner         C bit         E bit         Y bit         C DC          E DC          Y DC
               low / high    low / high    low / high    low / high    low / high    low / high
               (V)           (V)           (V)           (V)           (V)           (V)
============== ============= ============= ============= ============= ============= =============
typ            0.000 / 3.299 1.210 / 3.299 0.000 / 3.300 0.000 / 3.300 0.869 / 3.300 0.000 / 3.300
slow           0.000 / 2.998 1.141 / 2.998 0.000 / 3.000 0.000 / 3.000 0.869 / 3.000 0.000 / 3.000
fast           0.000 / 3.600 1.244 / 3.600 0.000 / 3.600 0.000 / 3.600 0.998 / 3.600 0.000 / 3.600
cross_low      0.000 / 3.599 1.157 / 3.599 0.000 / 3.600 0.000 / 3.600 0.941 / 3.600 0.000 / 3.600
cross_low_cold 0.000 / 3.600 1.280 / 3.600 0.000 / 3.600 0.000 / 3.600 0.992 / 3.600 0.000 / 3.600
cross_high     0.000 / 2.999 1.231 / 2.999 0.000 / 3.000 0.000 / 3.000 0.884 / 3.000 0.000 / 3.000
============== ============= ============= ============= ============= ============= =============

At slow, at 200 Mb/s, C and D come within 2.5 mV of their rails within one bit
(the limit is 25 mV). F reaches 1.151 V and E 1.141 V within a bit, and both rest
at 0.869 V at DC. The thin-oxide drains N1 and N2 stay at or below 1.06 V in
every transient (fast corner), below VDD.

6. Static current
=================

The current drawn from each supply in each input state is listed below, in nA,
from the DC operating point of op.cir.

============== ========== =========== =========== ============
corner         A low VDD  A low VDDH  A high VDD  A high VDDH
============== ========== =========== =========== ============
typ            0.19       0.09        0.07        0.09
slow           0.21       0.73        0.76        0.73
fast           0.71       0.02        0.03        0.02
cross_low      0.65       2.16        10.23       2.11
cross_low_cold 0.05       0.00        0.01        0.00
cross_high     0.33       0.01        0.00        0.01
============== ========== =========== =========== ============

The largest is 10.2 nA, drawn from VDD with A high at cross_low. It is the
off-state leakage of MI_P (2 um, lv) with fast PMOS at 125 C. The leakage of the
off pull-down switch, MN1 or MN2 under its cascode, reaches VDDH and stays at
2.2 nA. Over the 30 mismatch samples at cross_low the largest current is
13.1 nA, well under the 50 nA aim.

7. Contention at cross_low and the cold corner
==============================================

contention.cir answers whether -40 C is worse than 125 C at sf, 1.08 V and
3.6 V with one operating point and one DC sweep of VDD (about 1 s per corner). A
high is driven against a latch that holds C high. F is held either at its own DC
rest level, taken from a second cell at rest with A low, or at VSS, which turns
MP1 fully on and gives the floor of E set by MP3 against MP1 alone. The trip
voltage is the VDD at which C crosses VDDH/2. The results are listed below.

============== ====== ========== ========== =========== ========== ========== ===========
corner         F rest C, F rest  E, F rest  VDD trip,   C, F at    E, F at    VDD trip,
               (V)    (V)        (V)        F rest (V)  VSS (V)    VSS (V)    F at VSS (V)
============== ====== ========== ========== =========== ========== ========== ===========
typ            0.869  0.077      1.937      0.888       0.130      2.108      0.966
slow           0.869  0.087      1.760      0.869       0.175      1.924      0.953
cross_low      0.941  0.208      2.031      0.955       1.220      2.271      1.052
cross_low_cold 0.992  0.147      2.078      0.965       1.062      2.306      1.052
============== ====== ========== ========== =========== ========== ========== ===========

At the operating VDD of 1.08 V the cold corner is not worse. C is pulled lower
(0.147 V against 0.208 V with F at rest, 1.062 V against 1.220 V with MP1 fully
on), and both edges are faster (tpLH 455 ps against 652 ps, tpHL 842 ps against
1105 ps, section 4). At 1.08 V the pull-down gains more from the higher
mobility at -40 C than it loses to the higher cascode threshold. Only the trip
voltage with F at rest is 10 mV higher cold (0.965 V against 0.955 V), because
near the trip VDD the cascode overdrive is small and the threshold shift weighs
more. The margin to 1.08 V is therefore 125 mV at 125 C and 115 mV at -40 C with
F at rest, and 28 mV at both with MP1 fully on. The cell was sized so that both
trip voltages stay below 1.08 V at both temperatures, and the mismatch runs were
made at both.

8. Mismatch
===========

Each mismatch sample is one run of the three decks with the kit's ``*_mismatch``
sections and ``.option seed=N`` for N = 1 to 30 in the run's corner.inc. In
ngspice 45 the mismatch parameters are agauss() draws in the instance lines of
the kit's subcircuits, evaluated once per instance at parse time, so each device
gets its own draw. ``set rndseed`` in .spiceinit did not make the draws
repeatable, and ``.option seed`` in the netlist did. The results are listed
below.

============== ====== ============= ============= =============== =========== ==========
corner         pass   tpLH max      tpHL max      VDD trip max,   C/D gap max static max
                      (ps)          (ps)          F rest (V)      (mV)        (nA)
============== ====== ============= ============= =============== =========== ==========
cross_low      30/30  676 (seed 2)  1159 (seed 9) 0.965 (seed 19) 1.0         13.1
cross_low_cold 30/30  472 (seed 2)  889 (seed 9)  0.974 (seed 19) 0.4         0.05
============== ====== ============= ============= =============== =========== ==========

Every sample switches on every edge and reaches the rails within one bit. The
standard deviation of tpLH is 14 ps at cross_low and 10 ps at cross_low_cold, and
that of the trip voltage is 5 mV at both. The worst sample (seed 19) still trips
115 mV below 1.08 V at 125 C and 106 mV below it at -40 C, so by this margin the
cold corner is the worse one by 9 mV.

9. Extracted cell
=================

The same decks were run on the netlist that ``signoff extract`` writes from the
drawn cell (build/extracted/ls_up_dcvs_x1.spice, Magic, wiring capacitance
only), after ``make build extract``, with::

    python3 benches/dcvs_sizing/run.py build/dcvs_extracted --netlist build/extracted/ls_up_dcvs_x1.spice --samples 0
    python3 benches/dcvs_sizing/run.py build/dcvs_extracted_mc --netlist build/extracted/ls_up_dcvs_x1.spice --corner cross_low --corner cross_low_cold

The layout places the NMOS and the PMOS in two rows, with MP3, MP4, MN1, MN2 and
MO_N mirrored so that C, D, N1 and N2 stay within one routing channel. The
wiring adds 3.4 fF to C, 4.1 fF to D, 4.8 fF to E, 4.6 fF to F and 3.0 fF to
3.4 fF to N1 and N2. The results are listed below.

============== ====== ====== ====== ========== ============= ==========
corner         tpLH   tpHL   worst  E_VDDH     C bit         static max
               (ps)   (ps)   (ps)   (fJ/cycle) low / high    (nA)
============== ====== ====== ====== ========== ============= ==========
typ            413    1457   1483   965        0.00 / 3.30   0.2
slow           767    2365   2446   771        0.00 / 2.99   0.8
fast           262    942    952    1204       0.00 / 3.60   0.7
cross_low      780    1412   1440   1214       0.00 / 3.60   10.2
cross_low_cold 540    1084   1098   1170       0.00 / 3.60   0.0
cross_high     333    2016   2060   814        0.00 / 3.00   0.3
============== ====== ====== ====== ========== ============= ==========

The extracted cell switches at every corner, and at slow C comes within 12.8 mV
of its rail within a 5 ns bit. All 30 mismatch samples pass at cross_low (worst
803 ps and 1455 ps) and at cross_low_cold (worst 558 ps and 1120 ps). The
wiring slows the falling edge of Y by 28% at typ and 29% at slow against the
schematic, because it loads E and F on their plateau.
