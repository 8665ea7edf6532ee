.. ---------------------------------------------------------------------------
.. ist_core_sizing.rst
.. Core and output stage sizing of ls_up_ist_x1
.. ---------------------------------------------------------------------------

===================================
ls_up_ist_x1 core and output sizing
===================================

1. Design
=========

ls_up_ist_x1 is the DCVS up-shifter of ls_up_dcvs_x1 with a buffer in each
cross-coupling path, as in "A Novel Low Delay High-Voltage Level Shifter with
Transient Performance Insensitive to Parasitic Capacitance and Transfer Voltage
Level" (section 3.2, Fig. 9). D drives an ist_hv and an hv inverter whose output
VG drives the gate of MP1, and C drives the buffer whose output VH drives MP2.
Each buffer is non-inverting, so the sense of the cross-coupling is kept, and a
buffer never drives the pull-up of its own node, which would give negative
feedback. The schematic is schematics/ls_up_ist_x1.spice.

When A rises, MN1 pulls C down while MP1's gate is still low. C's buffer
switches at Vth_H of its ist_hv, VH falls and turns MP2 fully on, D rises
through MP2 and MP4, and D's buffer switches at Vth_L and turns MP1 off. C
therefore stops first at its floor with MP1 fully on, and that floor must lie
25 mV or more below Vth_L at every corner. When A falls, the same happens with
C and D exchanged, and Y falls as C rises through MP1 and MP3.

The output stage is shared with ls_up_dcvs_x1. It is three inverters from C: a
small first inverter keeps the load on C where it was, and the last inverter is
sized for the kit's output slews.

2. Sizes
========

The sizes below were chosen from the variants of section 3. Every other device
is as in ls_up_dcvs_x1, and ist_hv has the sizes of its own study.

============== ============ ======== ======== ==== ===================================================
device         type         W (um)   L (um)   ng   reason
============== ============ ======== ======== ==== ===================================================
MN1, MN2       sg13_lv_nmos 8.0      0.13     4    twice the DCVS core, for the load of ist_hv on C and D
MN3, MN4       sg13_hv_nmos 12.0     0.45     4    twice the DCVS core; the cascode limits the pull-down
MP3, MP4       sg13_hv_pmos 3.0      0.45     2    as the DCVS core; wider did not speed the rising C
MP1, MP2       sg13_hv_pmos 1.0      0.45     1    the floor of C stays 0.2 V at cross_low with MP1 fully on
MBG_*, MBH_*   hv inverter  0.5, 1.0 0.45     1    drive the gate of MP1 or MP2 only
MO1_N, MO1_P   hv inverter  1.0, 0.5 0.45     1    first stage on C, the load of the old single inverter
MO2_N, MO2_P   hv inverter  0.6, 1.2 0.45     1    middle stage, fan-out of about three
MO3_N, MO3_P   hv inverter  2.0, 4.0 0.45     1, 2 last stage, output slews below the kit's at 50 fF and slow
============== ============ ======== ======== ==== ===================================================

3. Variants on the schematic
============================

The variants below were simulated on the schematic with
``benches/ist_core_sizing/run.py`` (``taskset -c 2-7 .venv/bin/python
benches/ist_core_sizing/run.py build/ist_core_sizing -j 6``), four cycles at
100 MHz with 50 ps input edges, one instance with 10 fF and one with 50 fF. The
delays and the 10 fF slews are those of the 10 fF instance. The energy is that
drawn from VDDH by both instances over one cycle, including 653 fJ of load
charge. The floor of C is the DC level of C with A high and MP1's gate tied to
VSS. Every variant has the three-stage output.

============== ========== ====== ====== ========== ========== ======= =======
variant        corner     tpLH   tpHL   slew 10 fF slew 50 fF VDDH    floor C
                          (ps)   (ps)   r/f (ps)   r/f (ps)   (fJ)    (V)
============== ========== ====== ====== ========== ========== ======= =======
dcvs           typ        435    1262   58/55      165/129    2578    0.130
dcvs           slow       762    2016   88/82      257/192    2057    0.175
dcvs           cross_low  772    1243   66/63      173/153    3236    1.220
ist, dcvs core typ        550    892    58/54      165/129    4500    0.130
ist, dcvs core slow       1112   1536   89/81      257/191    3784    0.175
ist, dcvs core cross_low  1828   1452   66/62      173/153    7410    1.220
ist, pd x1.5   typ        476    847    58/54      165/129    4809    0.108
ist, pd x1.5   slow       882    1400   88/81      257/191    3969    0.138
ist, pd x1.5   cross_low  1286   1180   68/62      174/153    7198    0.465
ist, pu x1.5   typ        555    829    58/54      165/129    5586    0.182
ist, pu x1.5   slow       1256   1478   89/81      257/191    4899    0.300
ist, pu x1.5   cross_low  none   none   none       none       none    none
ist, pd x2     typ        416    849    58/54      165/129    4914    0.075
ist, pd x2     slow       723    1363   88/81      257/191    3989    0.092
ist, pd x2     cross_low  736    1043   66/62      173/153    6439    0.198
ist, all x2    typ        442    819    58/54      165/129    5359    0.099
ist, all x2    slow       803    1340   88/80      257/191    4407    0.127
ist, all x2    cross_low  1008   1108   67/62      174/153    7614    0.354
============== ========== ====== ====== ========== ========== ======= =======

The variants differ as follows. "dcvs" is ls_up_dcvs_x1 with the new output
stage. "ist, dcvs core" keeps the DCVS core (MN1 4 um, MN3 6 um, MP3 3 um, MP1
0.75 um). "pd x1.5" takes MN1 6 um, MN3 9 um and MP1 1 um, "pu x1.5" adds MP3
4.5 um and MP1 1.5 um to it, "pd x2" takes MN1 8 um, MN3 12 um and MP1 1 um,
and "all x2" adds MP3 4.5 um and MP1 1.25 um to that. "pu x1.5" never
switched at cross_low, so it has no figures there.

4. Findings
===========

With the DCVS core, the buffers make the rising edge slower (550 ps against 435
ps at typ and 1828 ps against 772 ps at cross_low), because each ist_hv puts
about 13 fF on C and D, which the pull-down must move against MP1 fully on. A
stronger pull-down pays that back, and it also lowers the floor of C, from
1.22 V to 0.20 V at cross_low with the chosen core, which leaves more than
1.1 V to Vth_L there (1.348 V). A stronger pull-up (MP1 1.5 um with MP3 4.5 um)
raised the floor above every threshold at cross_low, and the cell stopped
switching there.

Y falls when C rises through MP1 and MP3, and that edge is the slow one of the
IST cell (849 ps at typ against 416 ps rising). MP1 is fully on during that
edge, because VG follows D, so the rise is set by the series pair and by the
load on C, and a wider pull-up (all x2, MP3 4.5 um and MP1 1.25 um) gained only
30 ps while costing 450 fJ.
MP1 itself is held back by the floor rule. This is what limits the cell: the
falling edge is 215 ps slower than the kit's sg13g2_LevelUp at typ (634 ps),
while the rising edge is 132 ps faster (548 ps).

The buffers cut the rise and fall mismatch from 827 ps to 433 ps at typ and
from 1254 ps to 640 ps at slow, but they roughly double the VDDH energy. While
A rises, MN1 pulls C down against MP1 fully on until D's buffer turns MP1 off,
instead of against MP1 with its gate on the plateau of F as in the DCVS cell,
and each edge also switches four ist_hv stages and two inverters on slowly
moving inputs.

The three-stage output gives 58 ps and 54 ps at 10 fF and 165 ps and 129 ps at
50 fF at typ, and 88/81 ps and 257/191 ps at slow, below the kit's 111/127 ps,
207/221 ps, 204/195 ps and 367/339 ps in every case, with the load on C left as
it was.

5. Extracted cell
=================

The layout places the buffer of C (XISTC, MBH) left of the core and the output
stage's first two inverters beside C's drains, and the buffer of D right of the
VDD well. Magic's extraction gives 14.1 fF of wiring on C and 10.8 fF on D,
against 6.5 fF and 4.2 fF in ls_up_dcvs_x1, and about 5.5 fF of each is the A
wire inside an ist_hv block. A first placement with both blocks right of the
core had 20.9 fF and 15.8 fF.

On the datasheet bench (doc/datasheet.rst, section 5.2) the extracted cell gives
709 ps rising and 1299 ps falling at typ, and 1250 ps and 2124 ps at slow,
against 416 ps and 849 ps, and 723 ps and 1363 ps, for the chosen variant on
the schematic. The difference is the wiring of C, D, VG, VH and of the A inputs
inside the ist_hv blocks.

The input range of the extracted cell, from ``make ist-range``
(benches/ist_dc/run.py --range), is listed below. C_low and C_high are the
levels that C and D reach within one 5 ns bit at 200 Mb/s, and the floors are
those of C and D with their own pull-up fully on. At the cross corners the
least of 30 mismatch samples is given beside the nominal figure.

============== ========== ========== ========== ========== ============ ============
corner         C_low (V)  C_high (V) floor C    floor D    order (mV)   range (mV)
============== ========== ========== ========== ========== ============ ============
typ            0.000      3.300      0.075      0.075      342          879
slow           0.000      2.999      0.092      0.092      331          811
cross_low      0.000      3.599      0.198      0.198      256          982
cross_low_cold 0.000      3.600      0.146      0.146      385          977
============== ========== ========== ========== ========== ============ ============

The least range margin over 30 mismatch samples was 965.7 mV at cross_low and
960.3 mV at cross_low_cold (seed 13 in both), where the least order margin was
226 mV. The least gap is everywhere the one between C_low and Vth_ST_L, because
C and D reach their rails within the bit, and the floors stay 1.13 V or more
below Vth_L.

Both extracted up-shifters switch in every one of 30 mismatch samples at
cross_low and at cross_low_cold, from ``benches/ist_core_sizing/run.py
--mismatch`` (four cycles at 100 MHz with 10 fF, the latch started from A low
with .nodeset). The slowest delays over the samples are listed below.

============== ============== ======== ============ ============
cell           corner         switch   tpLH max     tpHL max
                                       (ps)         (ps)
============== ============== ======== ============ ============
ls_up_dcvs_x1  cross_low      30 of 30 1047         1724
ls_up_dcvs_x1  cross_low_cold 30 of 30 738          1320
ls_up_ist_x1   cross_low      30 of 30 1205         1611
ls_up_ist_x1   cross_low_cold 30 of 30 854          1158
============== ============== ======== ============ ============

A first run of this check without the .nodeset lost two samples of
ls_up_ist_x1 at cross_low_cold, where ngspice found no operating point for the
transient (gmin and source stepping failed). The check now stops on such a
failure instead of counting it as a cell that does not switch.
