VSS rail rise of a pad-pitch bank
=================================

1. Design
---------

Every pad-pitch cell carries VSS on a 0.44 um Metal1 rail along its bottom edge, across its full 80 um width, so the rails of abutting cells join across the bank. The template also places a 2.00 um strap on Metal4 and on Metal5 over each rail, tied to the rail by Metal1 to Metal5 via stacks every 4.80 um (three cuts on each via level). The bank's VSS is fed by its sg13g2_IOPadVss slots.

A falling out channel discharges its pad net (about 0.26 pF) from 3.3 V, so about 0.86 pC returns through its cell's VSS. When the eight out channels of a bank fall together, their currents add along the shared rail. The lv pull-downs and the VDD-gated hv cascodes of the up-shifters have about 1.08 V of gate drive at the slow corner, so a rise of a few hundred mV on VSS would slow or upset them. The straps were added to the template for this reason, and this study gives the rise with and without them.

2. Model
--------

The bank is 14 slots of 80 um, from west to east one VSS pad slot, eight out channels, four in channels and one VSS pad slot. Each slot is split into 17 sections, one per via stack, and each section holds the rail and strap resistance of its length and one stack resistance between them. Each out channel sinks its current at the stack nearest the middle of its slot, all eight at once. A feed is an ideal 0 V tie to rail and strap at the middle of a pad slot. The model is purely resistive, so the rise scales with the peak current. Two pulse shapes of the same 0.86 pC are run: a trapezoid with 0.1 ns ramps and a 0.8 ns top (0.956 mA peak), and a 1 ns triangle (1.72 mA peak).

The resistances are read by benches/rail_drop/run.py from the kit's tech LEF (sg13g2_tech.lef), and the geometry from spec/template.toml. They are listed below.

============================ ================ ===========================================
quantity                     value            source
============================ ================ ===========================================
Metal1                       0.135 ohm/sq     tech LEF, RESISTANCE RPERSQ
Metal4, Metal5               0.103 ohm/sq     tech LEF, RESISTANCE RPERSQ
Via1 to Via4                 20 ohm per cut   tech LEF, RESISTANCE
rail per slot                24.55 ohm        80 um of 0.44 um Metal1
rail and straps per slot     1.90 ohm         rail, 2 um Metal4 and 2 um Metal5 in parallel
============================ ================ ===========================================

The tech LEF values are the kit's high-resistance set. The typical set of the kit's Magic extraction file (0.110 ohm/sq for Metal1, 0.088 ohm/sq above, 9 ohm per cut) is run with --typical.

3. Peak VSS rise
----------------

The peak rise at the worst channel slot is listed below, from ``python3 benches/rail_drop/run.py build/rail_drop`` (12 ngspice runs, about 2 s), which ``make rail-drop`` repeats with the project's venv. Slots are numbered from 1 at the west pad, so the out channels are slots 2 to 9.

====== =============== ========== ================ ===============
feed   rails           worst slot trapezoid (mV)   triangle (mV)
====== =============== ========== ================ ===============
west   Metal1          9          844              1520
west   Metal1, straps  9          68.1             123
both   Metal1          7          384              692
both   Metal1, straps  7          32.5             58.5
east   Metal1          2          1595             2871
east   Metal1, straps  2          126              227
====== =============== ========== ================ ===============

With the typical set (``python3 benches/rail_drop/run.py build/rail_drop_typical --typical``) the strapped rise is 57.2 mV fed from the west and 26.9 mV from both ends at the trapezoid.

4. Hand check
-------------

Fed from one end with Metal1 alone, the rise beyond the last sink is each sink's current times the rail it shares with the far end. The sinks lie 1 to 8 slot lengths from the west feed, so the sum is 36 slot lengths, and 0.956 mA x 24.55 ohm x 36 = 845 mV against 844.3 mV simulated. With rail and straps taken as ideally parallel (1.90 ohm per slot) the same sum gives 65.4 mV, which the simulation matches beyond the last sink and exceeds by 2.7 mV at slot 9, where the current still climbs the stacks. The runner prints both sums beside the simulated values.

5. Limits of the model
----------------------

The model holds the resistance of rail and straps only. Inductance of pads, bond wires and package is left out, and eight trapezoid ramps (7.6 mA in 0.1 ns) would add about 76 mV per nH of shared inductance. The in-cell path from a transistor to the rail, the pad's own VSS connection, the capacitance of rail, wells and decoupling, and the substrate as a parallel return are also left out. The current waveform is assumed, not taken from the output stage.

6. Conclusion
-------------

The Metal1 rail alone cannot carry the bank's return current (0.84 V fed from one end). With the two 2 um straps the rise is 68.1 mV fed from one end and 32.5 mV fed from both ends at the trapezoid, so a bank should be fed from both ends. Straps 3 um wide (``--strap-width 3``) give 47.5 mV and 23.2 mV, but they lie over the routing channels of the cells and load their signal nets, so the template keeps 2 um. A bank run of the extracted channels switching together is still to come (signoff/pending, unbuilt:bench:simultaneous_switching).
