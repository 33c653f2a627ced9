Inner rails and the sizing of fa_qr_1
=====================================

Every qr cell drives its outputs between the inner rails Vd2 and Vs2, and its
logic stage, between Vd1 and Vs1, takes inputs that swing only that far. The
rails are therefore a property of the library: they set the energy on every
net between cells, and the logic stage must still restore when its inputs sit
a little off the rails. This page says how we choose the rails at each
corner, what the sizing sweep of fa_qr_1 found, and which point was drawn.
Every bench here feeds the inner rails from ideal sources, as the release has
no regulator.

The rule and its widening
-------------------------

The paper "A Low-power 16-bit Multiplier-Accumulator using Series-regulated
Mixed Swing Techniques" (Section 2.0) holds the inner rails where the off
current of a logic-stage device is 1/150 of its on current. For SKY130 we
solve that rule for each device type at W = 1 um, L = 0.15 um and \|Vds\| =
vdd:

- nfet_01v8: I(Vgs = Vs2) = I(Vgs = Vd2) / R
- pfet_01v8_hvt: I(\|Vgs\| = vdd - Vd2) = I(\|Vgs\| = vdd - Vs2) / R

The two conditions are solved together from one 1 mV sweep of each device,
by alternating inverse interpolation in ln(I). No crossing may fall in the
flat junction leakage below 100 times the Vgs = 0 current, or past the end of
the sweep.

That pair bounds each device alone, and it is not enough (S1 and R14 in
``doc/design_review.rst``). What decides whether the stage restores is the
fight between the two types, with rail bounce moving every input on a strap at
once. So the pair is widened until both DC noise margins of fa_qr_1's logic
stage reach 13% of the swing (the paper's 8% rail bounce plus our 5% output
allowance):

- The low margin is taken with the high inputs of a vector at Vd2 and every
  low input rising together from 0 V. Its unity-gain point is the first input
  level where cob or sb has a slope of magnitude one, and the margin is that
  point less Vs2. The lowest point over the seven vectors with a low input
  counts.
- The high margin is the dual: low inputs at Vs2, every high input falling
  together from vdd, and Vd2 less the highest unity-gain point.

The low margin's unity-gain point moves only with Vd2, and the high one's only
with Vs2, so a short low margin moves Vs2 down to where it would be exactly
13%, and a short high margin moves Vd2 up. The stage is measured again after
every move, because a wider swing lowers the other margin's share and moves
its unity-gain point. A rail may come back toward the rule's pair, never past
it: at a cold corner the stage does not restore on the rule's pair, and the
first high unity-gain point found there asks for far too high a Vd2. A
proposal past Vs1 or Vd1 is measured at that rail, and a margin still short
there fails the corner.

The fight margins of the plan are printed beside the pair. For the sum stage
they are F_up = (Wp Ip,on(vdd - Vs2) / 3) / (3 Wn In,off(Vs2)), three series
hvt PMOS against three parallel off NMOS, and F_down = (Wn In,on(Vd2) / 3) /
(3 Wp Ip,off(vdd - Vd2)), with Wp and Wn the width of one series device.

``dicla rails`` does all of this in one ngspice process per corner, driven in
pipe mode so the models load once for 20 to 50 sweeps (about a minute a
corner on one core). Two checks run on every solution. Operating points at
the final pair must give the four device currents within 1% of the sweep, and
the binding unity-gain points, found again on a four times finer step, must
agree within 1 mV. ``benches/rails/run.sh`` runs it on fa_qr_1's schematic or,
under signoff, on its extracted netlist.

Rails at eight corners
~~~~~~~~~~~~~~~~~~~~~~

The rule's ratio for SKY130 is 1:2000, chosen by the sizing sweep below. The
table gives the final rails of fa_qr_1 as drawn now (0.75 um hvt PMOS and
0.42 um NMOS in the logic stage), from ``benches/rails/run.sh tt ss_hot
ss_cold ff fs_hot fs_cold sf_hot sf_cold`` on its schematic, run on
2026-12-19 (2 minutes 36 seconds on two cores). The rule's pair is rounded
outward to 0.1 mV before any widening, so the ratios at an unwidened corner
lie just above 2000. The margins are in % of the swing.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rule pair (V)
     - Final pair (V)
     - Swing (V)
     - nfet on/off
     - pfet on/off
     - Low margin
     - High margin
     - F_up
     - F_down
   * - tt
     - 0.5160 / 1.2424
     - 0.5160 / 1.2424
     - 0.726
     - 2002
     - 2002
     - 15.6%
     - 35.5%
     - 86.5
     - 572
   * - ss_hot
     - 0.4621 / 1.1553
     - 0.4621 / 1.1553
     - 0.693
     - 2002
     - 2001
     - 21.3%
     - 34.4%
     - 77.8
     - 636
   * - ss_cold
     - 0.5721 / 0.9360
     - 0.5721 / 0.9361
     - 0.364
     - 2002
     - 2005
     - 13.7%
     - 41.1%
     - 10.1
     - 4.91e+03
   * - ff
     - 0.5554 / 1.3240
     - 0.5359 / 1.3241
     - 0.788
     - 3444
     - 2101
     - 13.0%
     - 34.4%
     - 155
     - 576
   * - fs_hot
     - 0.5068 / 1.3355
     - 0.5067 / 1.3356
     - 0.829
     - 2003
     - 2003
     - 21.4%
     - 32.1%
     - 87.1
     - 569
   * - fs_cold
     - 0.6195 / 1.0537
     - 0.6194 / 1.0537
     - 0.434
     - 2005
     - 2003
     - 24.0%
     - 32.8%
     - 36.7
     - 1.35e+03
   * - sf_hot
     - 0.3713 / 1.1354
     - 0.3534 / 1.1355
     - 0.782
     - 2842
     - 2134
     - 13.0%
     - 38.5%
     - 130
     - 574
   * - sf_cold
     - 0.4805 / 0.8732
     - 0.4329 / 0.8733
     - 0.440
     - 9016
     - 3681
     - 13.0%
     - 45.0%
     - 191
     - 2.14e+03

Five corners keep the rule's pair, and three need a lower Vs2: ff by 19 mV,
sf at 100 C by 18 mV and sf at -40 C by 48 mV. Every widening is set by the
low margin of vector 000, where the three series hvt PMOS of the sum stage
pull up against the leakage of three parallel NMOS. No corner needed a higher
Vd2. At ss, -40 C the rule leaves a swing of only 0.364 V, but the stage still
has a 13.7% low margin there, because at 1:2000 the off nfet leaks little
(0.016 uA/um) against 0.80 uA/um of on current in the hvt PMOS.

With the paper's 1:150 the same sizes have negative low margins before any
widening at ss, -40 C (-5.3%) and at sf, -40 C (-21.8%), from point p075n042
of the sweep. fa_qr_1 as first drawn did worse: at ss, -40 C the 1:150 pair
(0.635 and 0.882 V) gave it a low margin of -21% and a high margin of -122%,
and the bench widened Vs2 to 0.539 V. That is the case S1 of
``doc/design_review.rst``.


Sizing
------

The sweep (``benches/sizing/sweep.sh``) varies one thing at a time around
the drawn cell: the logic-stage PMOS width and fingers, the NMOS width, the
order of the series devices, the buffer widths and the rule's ratio, and
then combines the best sizes with three ratios. For each point it runs the
rails bench at all eight corners and ``benches/sizing/measure.sh`` at tt on
that point's final tt rails. The delay is the worst of the 36 arcs, with 10
fF on each output and with a fanout of four (each output on the A input of
four copies of the same cell). Energy is per operation over 100 vectors from
a fixed LFSR seed, one every 10 ns, with a fanout of four. The
series-regulated figure (SR) counts all charge drawn from Vd1 and Vd2 at
1.8 V, and the ideal one sums V x Q over the four rails. The dynamic part is
the SR energy less the mean static power times 10 ns. The last two rows hold
two full-swing adders with inputs from 0 to 1.8 V, the same kind of loads and
the same vectors: the kit's sky130_fd_sc_hd__fa_2 from the PDK's SPICE
netlist, and the library's own fa_2 (``cells/fa_2/fa_2.spice``), whose fanout
load is four copies of fa_2. All of it is at schematic level with ideal input
ramps.

The table is printed by ``dicla sizing`` from the runs of ``sweep.sh`` on
2026-12-19, about 7 minutes a point on two cores. The rails of base and p2650
come from the first version of the widening, which moved rails only outward,
and the other points from the version in the tree, before the rule's pair was
rounded to 0.1 mV, which moves no figure here by more than 0.1%. "missed"
means the rails bench could not solve a corner. At 1:5000 and above the hvt
pfet's off level at ss, -40 C falls below 100 times its Vgs = 0 current, where
the solver takes no crossing, and at 1:10000 the same holds at fs, 100 C.
The fa_2 row comes from a later run, on 2026-12-20 with one ngspice process
at a time::

    JOBS=1 benches/sizing/measure.sh build/sizing/fa_2/measure fa_2 cells/fa_2/fa_2.spice 0 1.8

.. list-table::
   :header-rows: 1

   * - Point
     - 1:R
     - PMOS
     - NMOS
     - Order
     - Buffer P/N
     - Sites
     - Vs2 / Vd2 (tt)
     - Delay 10 fF
     - Delay FO4
     - E FO4 (SR)
     - E FO4 (ideal)
     - E dyn (SR)
     - Static
     - Margins
   * - base
     - 150
     - 1 x 1.0
     - 1 x 0.65
     - cin_out
     - 0.84 / 0.65
     - 18
     - 0.539 / 1.113
     - 897 ps
     - 1056 ps
     - 30.7 fJ
     - 19.0 fJ
     - 25.3 fJ
     - 543.73 nW
     - met
   * - p1325
     - 150
     - 1 x 1.325
     - 1 x 0.65
     - cin_out
     - 0.84 / 0.65
     - 18
     - 0.553 / 1.113
     - 809 ps
     - 1114 ps
     - 35.2 fJ
     - 21.8 fJ
     - 28.5 fJ
     - 677.55 nW
     - met
   * - p2650
     - 150
     - 2 x 1.325
     - 1 x 0.65
     - cin_out
     - 0.84 / 0.65
     - 30
     - 0.588 / 1.113
     - 813 ps
     - 1602 ps
     - 55.5 fJ
     - 35.1 fJ
     - 41.4 fJ
     - 1411.51 nW
     - met
   * - p075
     - 150
     - 1 x 0.75
     - 1 x 0.65
     - cin_out
     - 0.84 / 0.65
     - 18
     - 0.526 / 1.113
     - 1001 ps
     - 1106 ps
     - 27.3 fJ
     - 16.9 fJ
     - 22.8 fJ
     - 459.20 nW
     - met
   * - n042
     - 150
     - 1 x 1.0
     - 1 x 0.42
     - cin_out
     - 0.84 / 0.65
     - 18
     - 0.569 / 1.113
     - 887 ps
     - 1016 ps
     - 26.3 fJ
     - 16.6 fJ
     - 20.9 fJ
     - 540.86 nW
     - met
   * - p075n042
     - 150
     - 1 x 0.75
     - 1 x 0.42
     - cin_out
     - 0.84 / 0.65
     - 18
     - 0.557 / 1.113
     - 969 ps
     - 1049 ps
     - 23.1 fJ
     - 14.6 fJ
     - 18.5 fJ
     - 457.82 nW
     - met
   * - rail
     - 150
     - 1 x 1.0
     - 1 x 0.65
     - cin_rail
     - 0.84 / 0.65
     - 18
     - 0.539 / 1.113
     - 897 ps
     - 1116 ps
     - 31.7 fJ
     - 19.7 fJ
     - 26.4 fJ
     - 534.64 nW
     - met
   * - buf2
     - 150
     - 1 x 1.0
     - 1 x 0.65
     - cin_out
     - 1.68 / 1.30
     - 20
     - 0.539 / 1.113
     - 1085 ps
     - 1169 ps
     - 34.3 fJ
     - 21.7 fJ
     - 28.9 fJ
     - 543.73 nW
     - met
   * - buf_small
     - 150
     - 1 x 1.0
     - 1 x 0.65
     - cin_out
     - 0.55 / 0.42
     - 18
     - 0.539 / 1.113
     - 848 ps
     - 1254 ps
     - 29.3 fJ
     - 17.9 fJ
     - 23.9 fJ
     - 543.73 nW
     - met
   * - r50
     - 50
     - 1 x 1.0
     - 1 x 0.65
     - cin_out
     - 0.84 / 0.65
     - 18
     - 0.548 / 1.055
     - 916 ps
     - 1176 ps
     - 33.5 fJ
     - 22.3 fJ
     - 23.0 fJ
     - 1050.38 nW
     - met
   * - r500
     - 500
     - 1 x 1.0
     - 1 x 0.65
     - cin_out
     - 0.84 / 0.65
     - 18
     - 0.530 / 1.176
     - 876 ps
     - 996 ps
     - 30.3 fJ
     - 18.1 fJ
     - 27.3 fJ
     - 293.74 nW
     - met
   * - r2000
     - 2000
     - 1 x 1.0
     - 1 x 0.65
     - cin_out
     - 0.84 / 0.65
     - 18
     - 0.516 / 1.242
     - 840 ps
     - 958 ps
     - 31.1 fJ
     - 18.6 fJ
     - 29.5 fJ
     - 161.54 nW
     - met
   * - r10000
     - 10000
     - 1 x 1.0
     - 1 x 0.65
     - cin_out
     - 0.84 / 0.65
     - 18
     - 0.456 / 1.310
     - 676 ps
     - 781 ps
     - 33.1 fJ
     - 20.6 fJ
     - 32.7 fJ
     - 38.34 nW
     - missed
   * - s500
     - 500
     - 1 x 0.75
     - 1 x 0.42
     - cin_out
     - 0.84 / 0.65
     - 18
     - 0.547 / 1.176
     - 948 ps
     - 1026 ps
     - 22.6 fJ
     - 13.7 fJ
     - 20.2 fJ
     - 239.76 nW
     - met
   * - s2000 (chosen)
     - 2000
     - 1 x 0.75
     - 1 x 0.42
     - cin_out
     - 0.84 / 0.65
     - 18
     - 0.516 / 1.242
     - 844 ps
     - 916 ps
     - 23.1 fJ
     - 14.0 fJ
     - 22.1 fJ
     - 95.42 nW
     - met
   * - s5000
     - 5000
     - 1 x 0.75
     - 1 x 0.42
     - cin_out
     - 0.84 / 0.65
     - 18
     - 0.482 / 1.282
     - 748 ps
     - 815 ps
     - 23.9 fJ
     - 14.7 fJ
     - 23.5 fJ
     - 42.28 nW
     - missed
   * - s10000
     - 10000
     - 1 x 0.75
     - 1 x 0.42
     - cin_out
     - 0.84 / 0.65
     - 18
     - 0.456 / 1.310
     - 688 ps
     - 750 ps
     - 24.7 fJ
     - 15.5 fJ
     - 24.4 fJ
     - 22.70 nW
     - missed
   * - sky130_fd_sc_hd__fa_2
     - 
     - 
     - 
     - 
     - 
     - 
     - 0 / 1.8
     - 427 ps
     - 460 ps
     - 41.7 fJ
     - 41.7 fJ
     - 41.7 fJ
     - 0.04 nW
     - 
   * - fa_2
     - 
     - 
     - 
     - 
     - 
     - 
     - 0 / 1.8
     - 352 ps
     - 406 ps
     - 39.0 fJ
     - 39.0 fJ
     - 39.0 fJ
     - 0.04 nW
     - 

The trends are plain. A wider logic stage is faster at 10 fF but slower at
a fanout of four, because the load is four of its own inputs: the 2.65 um
PMOS of p2650 make it the slowest point at a fanout of four. Smaller devices
(p075n042) save energy and cost little delay. The CIN-at-the-rail order
(rail) and both buffer changes lose at a fanout of four. A larger ratio
widens the tt swing, which speeds the logic stage and cuts its static power
faster than it adds dynamic energy: from 1:150 to 1:2000 the static power of
the base sizes falls from 544 to 162 nW.

No point within 24 sites meets the target of a worst delay no longer than
the kit's fa_2 at both loads with less energy. Every point is about twice as
slow as the kit's fa_2, because the logic stage's on current with
reduced-swing inputs is a fraction of what full-swing inputs give (42.8
against 134 uA/um of hvt PMOS at tt). So the best energy-delay point at a
fanout of four is drawn: s2000, with 0.75 um hvt PMOS and 0.42 um NMOS at
1:2000. Its worst arcs are 845 ps at 10 fF and 916 ps at a fanout of four,
against 427 and 460 ps for the kit's fa_2 (1.98 and 1.99 times), and it
takes 23.1 fJ per operation against 41.7 fJ (0.55 times). The miss stands in
``signoff/pending`` with these figures. s5000 was faster still at tt (748
and 815 ps for 23.9 fJ), but the rails bench could not solve 1:5000 at ss,
-40 C, so it was not eligible.

The cell keeps its width of 18 sites (45.04 um^2). Only the widths of the
logic-stage diffusion rows changed in ``cells/fa_qr_1/fa_qr_1.stick``.

The library's own fa_2 has the mirror stage of fa_qr_1 with the kit's fa_2
widths (0.42 um NMOS, 0.64 um hvt PMOS), all on Vd1 and Vs1. Each output is
driven by one inverter of a 0.65 um NMOS and a 1.3 um hvt PMOS, where the
kit's cell has two fingers of 0.65 and 1.0 um.

=================== ============= ======================= =========
Figure              s2000         sky130_fd_sc_hd__fa_2   fa_2
=================== ============= ======================= =========
Delay 10 fF         844.5 ps      427.3 ps                351.6 ps
Delay FO4           916.4 ps      459.7 ps                406.2 ps
E FO4 (SR)          23.06 fJ      41.74 fJ                38.96 fJ
Static (SR)         95.42 nW      0.045 nW                0.035 nW
=================== ============= ======================= =========

The worst arcs of fa_2 are 18% shorter than those of the kit's fa_2 at 10 fF
and 12% shorter at a fanout of four, for 7% less energy. Against fa_2, s2000
takes 2.40 and 2.26 times as long and 0.59 times the energy. The worst arc of
both full-swing cells is B fall to SUM rise with A = 1 and CIN = 0. In it cob
rises through two series 0.64 um PMOS, and then sb falls through two series
0.42 um NMOS. Both nodes carry the gates of an output inverter, 1.95 um wide
in fa_2 against 3.3 um in the kit's cell, so the mirror stage switches them
sooner. The lead shrinks at the larger load, and we expect the smaller
inverter's lower drive current to be the reason, though no run has isolated
it. Neither netlist has diffusion areas or wiring, so the layout of fa_2 can
still move these figures.


The slow corner
---------------

``benches/cold_corner/run.sh`` drives the drawn fa_qr_1 through every input
edge at tt and at ss, 1.6 V, 100 C and -40 C, on the final rails above (run
on 2026-12-19 on the schematic, 10 fF on each output). Every vector gives the
right outputs at all three corners and all 36 arcs settle.

============ =============== ============ ==============================
Corner       Rails (V)       Worst arc    Arc
============ =============== ============ ==============================
tt           0.516 / 1.242   0.845 ns     A fall to SUM fall (B = CIN = 0)
ss, 100 C    0.462 / 1.155   1.484 ns     A fall to SUM fall (B = CIN = 0)
ss, -40 C    0.572 / 0.936   41.53 ns     A fall to SUM fall (B = CIN = 0)
============ =============== ============ ==============================

The cold corner is 28 times slower than the hot one, so signoff's ss corner
and the slow Liberty run at ss, 1.6 V, -40 C. The row slow_corner_cold holds
that ratio at 1 or more on every signoff run, on the extracted netlist, and
signoff's logic check gives each vector 200 ns there.


Hand checks
-----------

The delays above follow from the device currents. In the worst arc sb
rises through three series 0.75 um hvt PMOS against three parallel 0.42 um
NMOS, which reach sb through MN9 while cob holds it on. The net charging
current is Wp Ip,on / 3 - 3 Wn In,off, with the per-um currents of the rails
bench at the final pairs, and the delay scales as C vdd / I.

============ ============================ ========= ======================
Corner       Wp Ip,on / 3 - 3 Wn In,off   Net       Delay over the one above
============ ============================ ========= ======================
tt           10.71 - 0.12 uA              10.59 uA
ss, 100 C    5.44 - 0.07 uA               5.37 uA   1.75 (bench 1.76)
ss, -40 C    0.199 - 0.020 uA             0.180 uA  29.9 (bench 28.0)
============ ============================ ========= ======================

The energy figures were checked against the load's C V once, with
``benches/sizing/check.sh`` at the first sizes and the 1:150 pair (0.614 and
1.114 V), and for fa_2 on 2026-12-20. Going from 10 fF to 100 fF on each
output must add (rising edges) x 90 fF x swing on the rail that pulls the
outputs up and (falling edges) x 90 fF x swing on the one that pulls them
down. The 100 vectors hold 46
rising and 45 falling output edges.

===================== ====== =========== =========== =======
Cell                  Rail   Measured    Expected    Ratio
===================== ====== =========== =========== =======
fa_qr_1               Vd2    2077.52 fC  2070.00 fC  1.0036
fa_qr_1               Vs2    2035.67 fC  2025.00 fC  1.0053
sky130_fd_sc_hd__fa_2 Vd1    7463.47 fC  7452.00 fC  1.0015
sky130_fd_sc_hd__fa_2 Vs1    7453.56 fC  7290.00 fC  1.0224
fa_2                  Vd1    7491.73 fC  7452.00 fC  1.0053
fa_2                  Vs1    7360.65 fC  7290.00 fC  1.0097
===================== ====== =========== =========== =======

Every solution of the rails bench checks itself twice more: operating points
at the final pair give the four device currents within 1% of the
interpolated sweep, and the binding unity-gain points, swept again on a four
times finer step, agree within 1 mV.


What is not covered
-------------------

Every figure here assumes ideal inner rails. The rails and noise margins come
from the schematic or the extracted netlist without mismatch. The margins
over 30 mismatch samples at tt come from the levels bench
(``benches/levels/``), and they fall below 13% in 13 of 30 samples of
fa_qr_1 (least 4.53%, ``make test`` on 2026-12-20), so the tt rails do not yet
hold the margin under mismatch.
The sizing sweep runs on the schematic with ideal input ramps. The energy
study on extracted netlists, with each cell driven by copies of its own kind,
is later work and stands in ``signoff/pending``.
