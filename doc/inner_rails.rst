Inner rails and the sizing of fa_qr_1
=====================================

Every qr cell drives its outputs between the inner rails Vd2 and Vs2, and its
logic stage, between Vd1 and Vs1, takes inputs that swing only that far. The
rails are therefore a property of the library. They set the energy on every
net between cells, they set how fast the logic stage pulls up and down, and
the logic stage must still restore when its inputs sit a little off the
rails. This page says how we choose the rails at each corner, how the tt
window was searched, and what the earlier sizing sweep found. Every bench
here feeds the inner rails from ideal sources, as the release has no
regulator, so every figure below holds for ideal rails only.

The rails law
-------------

At each corner ``dicla rails`` puts each rail at the tightest of three
floors, with Vs2 no lower than Vs1 and Vd2 no higher than Vd1. A wider or
lower window than a floor needs is always allowed, so each floor is a bound
on one rail, and the pair is the narrowest one that meets all of them.

============ =============================================================
Floor        What must hold
============ =============================================================
ratio        nfet_01v8: I(Vgs = Vd2) at least 2000 times I(Vgs = Vs2).
             pfet_01v8_hvt: I(\|Vgs\| = vdd - Vs2) at least 2000 times
             I(\|Vgs\| = vdd - Vd2). Both per um at L = 0.15 um and
             \|Vds\| = vdd.
margin       both shifted DC noise margins of fa_qr_1's logic stage at least
             13% of the swing plus a guard band of 82 mV
drive        four on currents at least the corner's targets (below)
============ =============================================================

The ratio is the paper's Ioff/Ion rule ("A Low-power 16-bit
Multiplier-Accumulator using Series-regulated Mixed Swing Techniques",
Section 2.0), recomputed for SKY130 as 1:2000 by the earlier sizing sweep.
Held as an equality, as the first two versions of the bench did, it lets the
window collapse where leakage is low: at ss, 1.6 V, -40 C the pair was
0.572/0.936 V and fa_qr_1's worst arc at 10 fF took 41.5 ns against 0.84 ns
at tt (R21 in ``doc/design_review.rst``). As a floor it never binds on the
rails below except at ff, 100 C, the leakiest corner.

The margins are taken as before. The low margin has the high inputs of a
vector at Vd2 and every low input rising together from 0 V, and it is the
first input level where cob or sb has a slope of magnitude one, less Vs2,
lowest over the seven vectors with a low input. The high margin is the dual.
13% is the paper's 8% rail bounce plus our 5% output allowance. The low
margin's unity-gain point moves only with Vd2 and the high one's only with
Vs2, so the low margin bounds Vs2 and the high margin bounds Vd2.

The guard band covers what the bench does not simulate. signoff samples
mismatch at tt only, while the margin floor binds elsewhere, so the band is
the worst shift of the binding unity-gain point over signoff's 30 tt
mismatch samples, applied at every corner, plus the step from schematic to
extracted netlist. We measured it with ``signoff sim signoff/dicla.toml
levels_fa_qr_1 --corner tt --samples 30`` on 2026-12-20, on the extracted
netlist at 0.2999/1.4501 V, the first window tried. The low unity-gain point
sits at 0.6292 V without mismatch and at 0.5477 V in the worst sample
(sample 8), 81.5 mV lower. The high one moves by at most 38.0 mV (1.0222
against 0.9842 V). The rails bench on the schematic puts both points within
0.1 mV of the levels bench on the extracted netlist, so the band is 82 mV.
Without mismatch the binding point at tt is that of vector 000, which has no
high input, so it does not move with the window. In the worst sample vector
100 sets it, and that one moves a little with Vd2. The first ``signoff run``
on the chosen window (0.2499/1.5501 V) gave the same nominal point and
0.5473 V in the worst sample, 81.8 mV lower, still inside the band.

The drive floor keeps the delay in hand. Its four currents are those that
set fa_qr_1's delay, each per um at L = 0.15 um and \|Vds\| = vdd.

============ ================= ===================== =======================
Current      Device            \|Vgs\|               Rail it bounds
============ ================= ===================== =======================
logic pfet   pfet_01v8_hvt     vdd - Vs2             Vs2 from above
logic nfet   nfet_01v8         Vd2                   Vd2 from below
buffer pfet  pfet_01v8         Vd2                   Vd2 from below
buffer nfet  nfet_01v8         vdd - Vs2             Vs2 from above
============ ================= ===================== =======================

At tt the targets are the currents of the chosen window (0.25/1.55 V, from
the window search below). At any other corner each is scaled by fa_2's worst
arc at a fanout of four at tt over its worst arc at that corner, so fa_qr_1
may slow down as much as the full-swing adder does, and no more. The
delays are those of fa_2 as it was drawn during the window search, with
one-finger output inverters. At ss, 1.6 V, -40 C, for example, that fa_2
takes 738.4 ps against 406.2 ps at tt, so the logic pfet target is
88.15 x 0.5501 = 48.49 uA/um, which the hvt PMOS reaches with Vs2 at
0.081 V. ``benches/rails/targets.toml`` holds the tt currents and the nine
delays. ``benches/rails/targets.sh`` writes it from the window and the
delays of ``benches/sizing/reach.sh``, with the tt currents from
``benches/rails/drive.spice``, a deck of one device of each kind at a
single operating point. The targets are currents rather than delays, so that
a regulator of a later release can servo them beside ratio replicas, and the
delays they give are measured, never assumed. The margin floor is not a
device current, so where it binds a regulator will need a replica of the
logic stage's transfer.

The solver starts from the pair where both ratios are exactly 1:2000, moves
each rail out to its drive floors, and then measures the stage's margins at
the pair, computes every floor's demand on each rail, and puts each rail at
the tightest one on a 0.1 mV grid, rounded outward. It repeats until the
pair moves by less than 0.5 mV with every floor met. The ratio and margin
demands on one rail move with the other rail, so the stage is measured again
at every new pair. A floor that would need a rail beyond Vs1 or Vd1 leaves
the rail there, and the corner reports the floor as unmet, which fails the
rows rails_unmet_floors or skewed_unmet_floors. Such a corner is a statement
about ideal rails only, because a series pass device cannot hold a rail at
an outer rail while it carries the buffer current.

``dicla rails`` runs one ngspice process per corner, driven in pipe mode so
the models load once for its 17 to 60 sweeps. Two checks run on every
solution. Operating points at the final pair must give the device currents
within 1% of the sweep, and the binding unity-gain points, found again on a
four times finer step, must agree within 1 mV. ``benches/rails/run.sh`` runs
it on fa_qr_1's schematic or, under signoff, on its extracted netlist.

Rails at nine corners
~~~~~~~~~~~~~~~~~~~~~

The table gives the final rails of fa_qr_1 as drawn now (0.75 um hvt PMOS and
0.42 um NMOS in the logic stage) from ``benches/rails/run.sh tt ss_hot
ss_cold ff ff_hot fs_hot fs_cold sf_hot sf_cold`` on its schematic, run on
2026-12-20 (3 minutes 12 seconds, two ngspice processes at once on an 8-core
machine that other runs shared). The margins are in % of the swing, and the
margin floor there is 13% of the swing plus 82 mV. The least drive current
over its target is 1.000003 (the buffer pfet at sf, 100 C), and no floor
is left unmet.

============ =============== ====== ===================== ======================= ========= ========= ====== ======
Corner       Vs2 / Vd2 (V)   Swing  Vs2 bound by          Vd2 bound by            nfet      hvt pfet  Low    High
                                                                                  on/off    on/off
============ =============== ====== ===================== ======================= ========= ========= ====== ======
tt           0.2499 / 1.5501 1.300  drive (buffer nfet)   drive (logic nfet)      2.8e6     9.2e6     29.2%  43.5%
ss, 100 C    0.1256 / 1.4744 1.349  drive (buffer nfet)   drive (logic nfet)      6.7e6     6.3e6     35.9%  41.3%
ss, -40 C    0.0814 / 1.4578 1.376  drive (logic pfet)    drive (buffer pfet)     1.7e8     2.9e7     39.3%  48.8%
ff, -40 C    0.3023 / 1.7043 1.402  drive (logic pfet)    drive (buffer pfet)     5.5e6     3.0e7     24.0%  46.4%
ff, 100 C    0.2945 / 1.6691 1.375  margin                ratio                   2.4e4     2002      19.0%  28.4%
fs, 100 C    0.0069 / 1.5931 1.586  drive (buffer nfet)   drive (logic nfet)      5.7e7     1.5e6     42.7%  33.0%
fs, -40 C    0.1342 / 1.4658 1.332  drive (buffer nfet)   drive (logic nfet)      1.8e8     4.5e7     44.3%  41.6%
sf, 100 C    0.1346 / 1.4452 1.311  drive (logic pfet)    drive (buffer pfet)     4.3e5     3.4e6     24.5%  46.6%
sf, -40 C    0.0506 / 1.4937 1.443  drive (logic pfet)    drive (buffer pfet)     2.3e8     3.0e7     30.5%  56.7%
============ =============== ====== ===================== ======================= ========= ========= ====== ======

The drive floor binds both rails at eight corners. Wherever fa_2 slows by
more than the reduced-swing devices would on the tt window, the window
widens, so the slow and skewed corners run on swings of 1.31 to 1.59 V where
the ratio law gave 0.36 to 0.83 V. fs, 100 C comes closest to a clamp: its
NMOS clamp is 300.3 uA/um against a target of 297.3, so Vs2 sits 6.9 mV above
Vs1. ff, 100 C is the only corner where the drive has room. Its hot, fast
devices leak most, so the hvt pfet ratio holds Vd2 at 1.669 V, and the low
margin with its guard band holds Vs2 at 0.295 V (261 mV of margin against a
floor of 261 mV). The margin floor binds nowhere else.

The first version of this bench held the paper's 1:150 as an equality and
widened it only for the margins. With fa_qr_1 as first drawn, the 1:150 pair
at ss, -40 C (0.635 and 0.882 V) gave a low margin of -21% and a high margin
of -122%, the case S1 of ``doc/design_review.rst``. The second held 1:2000
as an equality, with the cold-corner delays of R21.

The earlier sizing sweep
------------------------

This sweep came before the window search, which retired its script and
points file (``benches/sizing/sweep.sh`` and ``points.txt``, in the history
at commit 55ddb87). It varied one thing at a time around
the drawn cell: the logic-stage PMOS width and fingers, the NMOS width, the
order of the series devices, the buffer widths and the rule's ratio, and
then combined the best sizes with three ratios. For each point it ran the
ratio law of that time at eight corners and ``benches/sizing/measure.sh`` at tt on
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

The table was printed by the ``dicla sizing`` of that time from the runs of
``sweep.sh`` on 2026-12-19, about 7 minutes a point on two cores. The rails of base and p2650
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
widths (0.42 um NMOS, 0.64 um hvt PMOS), all on Vd1 and Vs1. In the runs of
this section each output was driven by one inverter of a 0.65 um NMOS and a
1.3 um hvt PMOS, where the kit's cell has two fingers of 0.65 and 1.0 um.
fa_2 has been drawn at the kit's drive since 2026-12-21 (``doc/template.rst``),
so its figures here are those of the one-finger cell.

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


Window search
-------------

Every point of the sweep above sat on the ratio's equality pair, and every
one came out about twice as slow as the full-swing adders. At a fanout of four
the logic stage sets the delay, and its slow edge rises through three series
hvt PMOS whose gates sit at Vs2, so the window (Vs2, Vd2) moves the delay far
more than any width we tried. The search below moves the tt window together
with the buffer widths, keeps the logic stage as drawn (0.75 um hvt PMOS,
0.42 um NMOS, cin_out order) and picks one point. All of it runs on the
schematic at tt with ideal rails and input ramps, except the extraction
margin. ``benches/sizing/README.rst`` describes the scripts. The sweep's
script and points file were retired with this search, and its table above
stays as printed.

Reach
~~~~~

A tt window is only worth having if a regulator can hold the same drive at
every other corner. The drive floor of the rails law asks each corner for the
tt window's four on currents, each scaled by fa_2's worst arc at tt over its
worst arc at that corner. The most a corner can give is its clamp current,
with Vs2 at Vs1 or Vd2 at Vd1. A tt current is therefore reachable when it is
no greater than clamp over scale at every corner, and the least of those
bounds one rail at tt.

============ ============== ======================== =================
Current      Device         Gate drive at tt         Bounds at tt
============ ============== ======================== =================
logic PMOS   pfet_01v8_hvt  \|Vgs\| = 1.8 V - Vs2    Vs2 from below
logic NMOS   nfet_01v8      Vgs = Vd2                Vd2 from above
buffer PMOS  pfet_01v8      \|Vgs\| = Vd2            Vd2 from above
buffer NMOS  nfet_01v8      Vgs = 1.8 V - Vs2        Vs2 from below
============ ============== ======================== =================

Every current is per um at W = 1 um, L = 0.15 um and \|Vds\| = vdd. The
logic and buffer NMOS are the same device, so they share a clamp. The figures
come from ``JOBS=5 benches/sizing/reach.sh build/window/reach``, run on
2026-12-20 in 8 minutes on an 8-core machine that other simulations shared.
fa_2's delay is its worst arc at a fanout of four from ``measure.sh`` at each
corner, with inputs from 0 to vdd. The clamps are in uA/um.

============ ====== ============ ======= ========== ====== ===========
Corner       vdd    fa_2 FO4     Scale   Logic PMOS NMOS   Buffer PMOS
============ ====== ============ ======= ========== ====== ===========
tt           1.8 V  406.2 ps     1.0000  133.73     476.88 182.96
ss, 100 C    1.6 V  616.3 ps     0.6591  84.93      280.55 125.64
ss, -40 C    1.6 V  738.4 ps     0.5501  61.99      342.49 98.55
ff, -40 C    1.95 V 312.6 ps     1.2994  164.04     700.58 219.29
ff, 100 C    1.95 V 321.3 ps     1.2642  164.34     588.38 248.30
fs, 100 C    1.6 V  478.6 ps     0.8487  126.92     300.27 166.72
fs, -40 C    1.6 V  493.8 ps     0.8226  105.38     361.99 142.06
sf, 100 C    1.6 V  520.4 ps     0.7806  89.88      367.12 129.34
sf, -40 C    1.6 V  676.2 ps     0.6007  61.09      440.21 97.88
============ ====== ============ ======= ========== ====== ===========

============ ================== ============ ================
Current      Greatest at tt     Set by       Bound at tt
============ ================== ============ ================
logic PMOS   101.69 uA/um       sf, -40 C    Vs2 >= 0.176 V
logic NMOS   353.80 uA/um       fs, 100 C    Vd2 <= 1.557 V
buffer PMOS  162.95 uA/um       sf, -40 C    Vd2 <= 1.707 V
buffer NMOS  353.80 uA/um       fs, 100 C    Vs2 >= 0.243 V
============ ================== ============ ================

So a tt window is reachable for Vs2 >= 0.243 V and Vd2 <= 1.557 V. Both
bounds are set by the NMOS at fs, 100 C, where fa_2 slows by only 1.18 times
while the NMOS clamp falls from 477 to 300 uA/um. The hvt PMOS alone would
allow Vs2 down to 0.176 V. As a check on the curves, the tt hvt PMOS gives
79.1 uA/um at Vs2 = 0.30 V, and its clamp at ss, -40 C is 62.0 uA/um.

References
~~~~~~~~~~

Three full-swing adders run in the same bench and loads with inputs from 0 to
1.8 V, in the last three rows of the table below: our fa_2, fa_2 at the kit's
drive and the kit's sky130_fd_sc_hd__fa_2. fa_2 at the kit's drive
(``benches/sizing/fa_2_kit_drive.spice``) is a schematic variant of fa_2 with
each output inverter in two fingers of a 0.65 um NMOS and a 1.0 um hvt PMOS,
as in the kit's cell. It lands within 3 ps of the kit's fa_2 at both loads,
so the two-finger inverters account for nearly all of the difference between
our fa_2 and the kit's. Our fa_2 is the fastest at a fanout of four (406 ps),
and at 58 fF the two-finger inverters win (594 and 597 ps against 621 ps).

Search
~~~~~~

The grid starts at the reach bound and steps inward: Vs2 from 0.25 to 0.55 V
in 0.1 V steps and Vd2 from 1.25 to 1.55 V in 0.15 V steps, with the drawn
buffers (0.84 um pfet_01v8, 0.65 um nfet_01v8). Beside it are the present
window, three points past the reach to show what the bound costs, two other
logic-stage widths at the fastest reachable window, and buffers of 0.55/0.42
and 1.3/1.0 um at the three fastest reachable windows. The loads are four
copies of the same point on each output (FO4) and 58 fF on each output. The
points are in ``benches/sizing/windows.txt``. They were run on 2026-12-20 by
``RUNS=4 JOBS=1 benches/sizing/search.sh``, with the last eight points named
in two more runs of the script, on the same 8-core machine: 30 minutes in
all, about 4.6 minutes of one core a point. The table is printed by
``dicla sizing`` from those runs, the reach above and the margin below. The
present window gives the sweep's figures for s2000 again (916 ps and
23.1 fJ).

.. list-table::
   :header-rows: 1

   * - Point
     - Vs2 / Vd2
     - Buffer P/N
     - Logic P/N
     - Delay FO4
     - Delay 58 fF
     - E FO4 (SR)
     - E 58 fF (SR)
     - Static (SR)
     - Reachable
   * - present
     - 0.516 / 1.242
     - 0.84 / 0.65
     - 1 x 0.75 / 1 x 0.42
     - 916 ps
     - 1161 ps
     - 23.1 fJ
     - 44.1 fJ
     - 95.601 nW
     - yes
   * - w55_125
     - 0.55 / 1.25
     - 0.84 / 0.65
     - 1 x 0.75 / 1 x 0.42
     - 1059 ps
     - 1275 ps
     - 23.2 fJ
     - 43.6 fJ
     - 167.666 nW
     - yes
   * - w55_140
     - 0.55 / 1.40
     - 0.84 / 0.65
     - 1 x 0.75 / 1 x 0.42
     - 1093 ps
     - 1346 ps
     - 25.5 fJ
     - 50.9 fJ
     - 141.658 nW
     - yes
   * - w55_155
     - 0.55 / 1.55
     - 0.84 / 0.65
     - 1 x 0.75 / 1 x 0.42
     - 1125 ps
     - 1412 ps
     - 27.8 fJ
     - 58.4 fJ
     - 145.595 nW
     - yes
   * - w45_125
     - 0.45 / 1.25
     - 0.84 / 0.65
     - 1 x 0.75 / 1 x 0.42
     - 727 ps
     - 1098 ps
     - 24.0 fJ
     - 47.3 fJ
     - 43.347 nW
     - yes
   * - w45_140
     - 0.45 / 1.40
     - 0.84 / 0.65
     - 1 x 0.75 / 1 x 0.42
     - 748 ps
     - 947 ps
     - 26.1 fJ
     - 54.4 fJ
     - 12.131 nW
     - yes
   * - w45_155
     - 0.45 / 1.55
     - 0.84 / 0.65
     - 1 x 0.75 / 1 x 0.42
     - 772 ps
     - 993 ps
     - 28.3 fJ
     - 61.7 fJ
     - 11.389 nW
     - yes
   * - w35_125
     - 0.35 / 1.25
     - 0.84 / 0.65
     - 1 x 0.75 / 1 x 0.42
     - 657 ps
     - 1064 ps
     - 26.0 fJ
     - 52.3 fJ
     - 34.196 nW
     - yes
   * - w35_140
     - 0.35 / 1.40
     - 0.84 / 0.65
     - 1 x 0.75 / 1 x 0.42
     - 586 ps
     - 892 ps
     - 28.0 fJ
     - 59.3 fJ
     - 1.971 nW
     - yes
   * - w35_155
     - 0.35 / 1.55
     - 0.84 / 0.65
     - 1 x 0.75 / 1 x 0.42
     - 576 ps
     - 796 ps
     - 30.2 fJ
     - 66.6 fJ
     - 0.837 nW
     - yes
   * - w25_125
     - 0.25 / 1.25
     - 0.84 / 0.65
     - 1 x 0.75 / 1 x 0.42
     - 619 ps
     - 1064 ps
     - 28.0 fJ
     - 57.3 fJ
     - 34.214 nW
     - yes
   * - w25_140
     - 0.25 / 1.40
     - 0.84 / 0.65
     - 1 x 0.75 / 1 x 0.42
     - 539 ps
     - 870 ps
     - 30.2 fJ
     - 64.4 fJ
     - 1.288 nW
     - yes
   * - w25_155
     - 0.25 / 1.55
     - 0.84 / 0.65
     - 1 x 0.75 / 1 x 0.42
     - 497 ps
     - 762 ps
     - 32.3 fJ
     - 71.7 fJ
     - 0.101 nW
     - yes
   * - w15_155
     - 0.15 / 1.55
     - 0.84 / 0.65
     - 1 x 0.75 / 1 x 0.42
     - 468 ps
     - 749 ps
     - 34.5 fJ
     - 76.9 fJ
     - 0.052 nW
     - no
   * - w25_170
     - 0.25 / 1.70
     - 0.84 / 0.65
     - 1 x 0.75 / 1 x 0.42
     - 472 ps
     - 698 ps
     - 34.5 fJ
     - 79.2 fJ
     - 0.104 nW
     - no
   * - w00_180
     - 0.00 / 1.80
     - 0.84 / 0.65
     - 1 x 0.75 / 1 x 0.42
     - 399 ps
     - 631 ps
     - 41.4 fJ
     - 96.7 fJ
     - 0.413 nW
     - no
   * - w25_155_p100
     - 0.25 / 1.55
     - 0.84 / 0.65
     - 1 x 1.0 / 1 x 0.42
     - 515 ps
     - 743 ps
     - 37.7 fJ
     - 72.8 fJ
     - 0.097 nW
     - yes
   * - w25_155_n065
     - 0.25 / 1.55
     - 0.84 / 0.65
     - 1 x 0.75 / 1 x 0.65
     - 543 ps
     - 773 ps
     - 38.6 fJ
     - 72.7 fJ
     - 0.202 nW
     - yes
   * - w25_155_b055
     - 0.25 / 1.55
     - 0.55 / 0.42
     - 1 x 0.75 / 1 x 0.42
     - 554 ps
     - 961 ps
     - 30.8 fJ
     - 70.2 fJ
     - 0.100 nW
     - yes
   * - w25_155_b130 (chosen)
     - 0.25 / 1.55
     - 1.3 / 1.0
     - 1 x 0.75 / 1 x 0.42
     - 495 ps
     - 670 ps
     - 34.2 fJ
     - 73.7 fJ
     - 0.101 nW
     - yes
   * - w25_140_b055
     - 0.25 / 1.40
     - 0.55 / 0.42
     - 1 x 0.75 / 1 x 0.42
     - 617 ps
     - 1125 ps
     - 28.5 fJ
     - 62.9 fJ
     - 1.288 nW
     - yes
   * - w25_140_b130
     - 0.25 / 1.40
     - 1.3 / 1.0
     - 1 x 0.75 / 1 x 0.42
     - 526 ps
     - 745 ps
     - 32.3 fJ
     - 66.6 fJ
     - 1.288 nW
     - yes
   * - w35_155_b055
     - 0.35 / 1.55
     - 0.55 / 0.42
     - 1 x 0.75 / 1 x 0.42
     - 594 ps
     - 976 ps
     - 28.8 fJ
     - 65.2 fJ
     - 0.837 nW
     - yes
   * - w35_155_b130
     - 0.35 / 1.55
     - 1.3 / 1.0
     - 1 x 0.75 / 1 x 0.42
     - 628 ps
     - 761 ps
     - 32.0 fJ
     - 68.6 fJ
     - 0.837 nW
     - yes
   * - fa_2
     - 0 / 1.8
     -
     -
     - 406 ps
     - 621 ps
     - 39.0 fJ
     - 97.3 fJ
     - 0.035 nW
     -
   * - fa_2 at the kit's drive
     - 0 / 1.8
     -
     -
     - 457 ps
     - 594 ps
     - 42.0 fJ
     - 100.8 fJ
     - 0.045 nW
     -
   * - sky130_fd_sc_hd__fa_2
     - 0 / 1.8
     -
     -
     - 460 ps
     - 597 ps
     - 41.7 fJ
     - 100.8 fJ
     - 0.045 nW
     -

Lowering Vs2 is what buys speed, because the hvt PMOS gate drive is 1.8 V
less Vs2. At Vd2 = 1.55 V the worst arc at a fanout of four falls from
1125 ps at Vs2 = 0.55 V to 497 ps at 0.25 V. Raising Vd2 helps only once Vs2
is low: at Vs2 = 0.55 V it slows the arc, because the outputs swing farther
while the pull-up stays weak, and at 0.25 V it speeds it (619, 539 and
497 ps). A wider window costs dynamic energy (23.1 fJ at the present window,
32.3 fJ at 0.25/1.55 V) but cuts the static power by nearly three decades
(95.6 to 0.10 nW), because the off devices of the logic stage see their gates
farther below threshold. Wider logic devices (1.0 um hvt PMOS or 0.65 um
NMOS) are slower at a fanout of four, where the load is four of their own
inputs, and take more energy, so the logic stage stays as drawn. The smaller
buffers are slower at both loads. Buffers of 1.3/1.0 um help at 58 fF (670
against 762 ps at 0.25/1.55 V) but hardly at a fanout of four (495 against
497 ps), for 1.8 fJ more. Past the reach, the full-swing point 0/1.8 V
reaches 399 ps, just ahead of fa_2, at 41.4 fJ.

Extraction margin
~~~~~~~~~~~~~~~~~

``JOBS=1 benches/sizing/margin.sh build/window/margin 0.25 1.55``, run on
2026-12-20 in 12 minutes beside the search on the same machine, extracts
``build/gds/fa_qr_1.gds`` with ``signoff extract`` and measures the drawn
fa_qr_1 at a fanout of four at 0.25/1.55 V, once on the extracted netlist and
once on ``cells/fa_qr_1/fa_qr_1.spice``, each loaded by four copies of
itself. The worst arc is A fall to SUM rise in both, 908.7 ps extracted against 496.9 ps
on the schematic, so the margin is 908.7 / 496.9 - 1 = 0.829. The energy
grows by 79% (57.9 against 32.3 fJ). The extracted netlist carries diffusion
areas and 19.7 fF of wiring capacitance (3.8 fF on A, 3.5 fF on cob and
2.3 fF on sb), and the schematic carries neither.

Note that the full-swing references are schematic figures too. fa_2
extracted the same way (``signoff extract signoff/dicla.toml fa_2`` and
``LOADS=fo4 benches/sizing/measure.sh`` on the result, the same day) takes
749.9 ps against 406.2 ps, 0.846 more, and 73.6 against 39.0 fJ. Extracted
against extracted, fa_qr_1 at 0.25/1.55 V is 1.21 times as slow as fa_2, close
to the schematic ratio of 1.22. The rule applies the margin to fa_qr_1 alone,
which makes it stricter than a comparison of two extracted cells.

Chosen point
~~~~~~~~~~~~

The rule takes, among reachable points, the least energy at a fanout of four
whose worst arc there, times 1 + margin, is shorter than the fastest
reference's. The fastest reference in the search was our fa_2 with
one-finger output inverters, at 406.2 ps, so a point would need a schematic
worst arc below 406.2 / 1.829 = 222 ps. No reachable point comes near it, and
even with no margin the fastest reachable point is 22% slower than the
one-finger fa_2 and 8% slower than fa_2 as now drawn. So the fallback
applies: the fastest reachable point whose energy at a fanout of four is
still below the one-finger fa_2's 39.0 fJ. It is the fastest reachable
point of the table at any energy, so the fallback picks it against fa_2 as
now drawn as well.

That is w25_155_b130, with Vs2/Vd2 = 0.25/1.55 V at tt, buffers of 1.3 um
pfet_01v8 and 1.0 um nfet_01v8, and the logic stage as drawn. The delay miss
is listed with both figures: its worst arc at a fanout of four is 494.9 ps
(905.0 ps with the margin) against 406.2 ps for the one-finger fa_2. It
takes 34.2 fJ per operation against 39.0 fJ (0.88 times), and 0.10 nW of
static power. fa_2 as now drawn takes 457 ps and 42.0 fJ (the row "fa_2 at
the kit's drive"), so against it the chosen point is 1.08 times as slow for
0.81 times the energy. Against the kit's fa_2 it is 1.08 times as slow for
0.82 times the energy. At 58 fF it takes 670 ps against 621 ps for the
one-finger fa_2, 594 ps for fa_2 as now drawn and 597 ps for the kit's fa_2.

============ ============== ============================= ===============
Current      At the window  Target at fs, 100 C           Clamp there
============ ============== ============================= ===============
logic PMOS   88.15 uA/um    74.81 uA/um                   126.92 uA/um
logic NMOS   350.23 uA/um   297.25 uA/um                  300.27 uA/um
buffer PMOS  129.35 uA/um   109.78 uA/um                  166.72 uA/um
buffer NMOS  350.23 uA/um   297.25 uA/um                  300.27 uA/um
============ ============== ============================= ===============

These four tt currents are the drive floor's targets at tt for this window.
They come from the reach table of the run above, read again by ``reach.awk``
with the window 0.25 1.55. The window sits 7 mV inside both reach bounds, so
the NMOS at fs, 100 C keeps only 1% of headroom.

The same window with the drawn buffers (w25_155) is 2.0 ps slower for 1.8 fJ
less. The rule ranks the fallback by delay alone, so it takes the wider
buffers for 0.4% of delay at 5.6% more energy. Buffers of 1.3/1.0 um exceed
the pbuf and n bands as one finger, so fa_qr_1 and cmp42_qr_1 were redrawn
with two fingers of 0.65 and 0.5 um on each output, which makes fa_qr_1 20
sites wide and cmp42_qr_1 61 (``doc/template.rst``). lsr_1 has no inner-rail
buffer and keeps its widths. The extracted runs of the chosen point's two
neighbours are not done (``signoff/pending``, project:cell:qr_buffers).


Corner delays
-------------

``benches/corner_delay/run.sh`` walks every input edge of fa_qr_1 and
cmp42_qr_1 at every side state at the nine corners, each on its final rails
above, beside our fa_2 and the kit's fa_2 with full-swing inputs, at 10 fF and
at a fanout of four (four times the input capacitance of the cell's first
input at that corner). The figures below come from the first ``signoff run
signoff/dicla.toml`` after the buffer redraw, on 2026-12-20, on the netlists
that ``signoff extract`` wrote for our three cells. The kit's netlist has no
wiring and no diffusion areas, so its adder is not comparable with ours
extracted; it is shown as the kit gives it. All rails are ideal sources, so
every figure assumes a perfect regulator. Every level was right and every arc
settled: 36 arcs of each adder and 288 of cmp42_qr_1 at each load and corner.

Worst arc in ps, at 10 fF and at a fanout of four:

============ =============== =========== =========== =========== ==========
Corner       Rails (V)       fa_qr_1     cmp42_qr_1  fa_2        kit fa_2
============ =============== =========== =========== =========== ==========
tt           0.2499 / 1.5501 758 / 897   1363 / 1460 605 / 749   426 / 457
ss, 100 C    0.1256 / 1.4744 1059 / 1226 2009 / 2151 963 / 1156  674 / 715
ss, -40 C    0.0814 / 1.4578 1361 / 1588 2608 / 2728 1236 / 1469 817 / 858
ff, -40 C    0.3023 / 1.7043 557 / 648   978 / 1048  433 / 561   307 / 335
ff, 100 C    0.2945 / 1.6691 482 / 584   895 / 979   426 / 564   312 / 345
fs, 100 C    0.0069 / 1.5931 694 / 813   1391 / 1511 715 / 861   520 / 554
fs, -40 C    0.1342 / 1.4658 888 / 1025  1688 / 1803 759 / 912   534 / 564
sf, 100 C    0.1346 / 1.4452 872 / 1044  1612 / 1721 778 / 968   536 / 575
sf, -40 C    0.0506 / 1.4937 1118 / 1341 2147 / 2248 1070 / 1319 719 / 764
============ =============== =========== =========== =========== ==========

fa_qr_1's worst arc is at most 1.288 times fa_2's at the same corner and load
(ff, -40 C, 10 fF), and cmp42_qr_1's 2.260 times (the same place); both rows
are listed in ``signoff/pending``. fa_qr_1 misses at tt by the window search's
choice (project:study:window_delay), and more at 10 fF (1.25) than at a
fanout of four (1.20), as the plan expected of wider buffers, whose gates the
hvt logic stage drives. cmp42_qr_1 takes
its worst arc from X1 to SUM through two XOR stages and a mux, about two
adders deep. ss at 100 C is at most 0.789 times as slow as ss at -40 C
(cmp42_qr_1 at a fanout of four), so the slow Liberty corner, ss at -40 C by
rule, is also the slower by measurement, and the row slow_corner_hot holds.

Energy per step of the walk at a fanout of four (fJ, charge from Vd1 and Vd2
counted at vdd) times the worst arc there (ps), in fJ ns:

============ ===================== ===================== =====================
Corner       fa_qr_1               fa_2                  kit fa_2
============ ===================== ===================== =====================
tt           94.9 x 897 = 85.1     115.7 x 749 = 86.6    67.7 x 457 = 30.9
ss, 100 C    83.1 x 1226 = 101.8   90.4 x 1156 = 104.4   52.0 x 715 = 37.2
ss, -40 C    79.9 x 1588 = 126.9   86.3 x 1469 = 126.7   47.7 x 858 = 40.9
ff, -40 C    111.4 x 648 = 72.1    136.6 x 561 = 76.6    80.7 x 335 = 27.0
ff, 100 C    117.4 x 584 = 68.6    142.8 x 564 = 80.5    88.0 x 345 = 30.4
fs, 100 C    98.1 x 813 = 79.8     93.2 x 861 = 80.2     55.0 x 554 = 30.5
fs, -40 C    80.4 x 1025 = 82.4    88.9 x 912 = 81.1     50.7 x 564 = 28.6
sf, 100 C    82.2 x 1044 = 85.8    91.3 x 968 = 88.4     53.3 x 575 = 30.7
sf, -40 C    83.7 x 1341 = 112.2   87.0 x 1319 = 114.9   49.1 x 764 = 37.5
spread       1.850                 1.653                 1.513
============ ===================== ===================== =====================

cmp42_qr_1's product spreads 1.833 times, from 211.2 at ff, -40 C to 387.0
at ss, -40 C. fa_qr_1's product is below fa_2's at seven of the nine corners,
but it spreads 1.119 times as far, so the row power_delay_spread is listed in
``signoff/pending``: from ff, 100 C to ss, -40 C its worst arc grows 2.72
times against fa_2's 2.62 from ff, -40 C, and its energy falls to 0.68 of it
against 0.63. The paper's claim of a dispersion 1.8 times below static CMOS
rests on a regulator that tracks the corner; with each corner on the rails
law's ideal pair, and the drive floor letting fa_qr_1 slow as much as fa_2,
this library does not show it. The static power, printed on its own by the
bench, is below 1 nW for every cell except at ff, 100 C (117 nW for fa_qr_1,
474 nW for cmp42_qr_1), fs, 100 C (54 and 82 nW) and sf, 100 C (1.3 and 4.4
nW), where the inner-rail inputs leave both device types of the logic stage
partly on.

Extracted, fa_qr_1 at tt and 10 fF takes 758 ps against 455 ps on its
schematic (``benches/corner_delay/test.sh``), and fa_2 605 against 350 ps
(``dicla delays`` on the schematics at tt on the same rails), so both
extracted cells are about 1.7 times their schematics. The input capacitance
of fa_qr_1's A reads 9.43 fF extracted against 5.36 fF on the schematic.

fa_2 was then redrawn at the kit's drive, with its pins and those of every
cell moved off the router's met1 (``doc/access.rst``), and the whole
``signoff run`` of 2026-12-21 on commit ab3837d ran the bench again. fa_qr_1
moved by under 1% (752 / 891 ps at tt). fa_2 with two-finger inverters is
slower at both loads (686 / 777 ps at tt, 486 / 567 ps at ff, -40 C),
because its hvt mirror stage now drives 3.3 um of inverter gate against 1.95 um, so fa_qr_1's
greatest ratio over it falls to 1.147 (tt, a fanout of four) and
cmp42_qr_1's to 2.017 (ff, -40 C, 10 fF). The power-delay spreads become
1.859 for fa_qr_1 and 1.743 for fa_2, a ratio of 1.067, and ss at 100 C stays
at most 0.797 times as slow as ss at -40 C. The rows keep their places in
``signoff/pending`` with these figures.

The cold-corner bench that this one replaced walked fa_qr_1 alone at tt and
at ss, 100 C and -40 C, with 10 fF loads, on the old one-finger buffers. On
the schematic it gave 0.408, 0.555 and 0.705 ns, and extracted 0.697, 0.963
and 1.246 ns, so cold over hot was 1.27 and 1.29 (first signoff run on these
rails, 2026-12-20).


Hand checks
-----------

The drive currents of the rails bench are checked against ``drive.spice``,
a deck of four single devices written apart from the solver, at the solver's
own tt pair. ``benches/rails/test.sh`` on 2026-12-20 gave these, and fails
outside 1%.

============ ============== ============== ======
Current      Solver         Single device  Ratio
============ ============== ============== ======
logic pfet   88.1646 uA/um  88.1646 uA/um  1.0000
logic nfet   350.283 uA/um  350.284 uA/um  1.0000
buffer pfet  129.366 uA/um  129.366 uA/um  1.0000
buffer nfet  350.283 uA/um  350.284 uA/um  1.0000
============ ============== ============== ======

The cold-corner bench's schematic delays follow from the same currents. In
the slowest pull-up sb rises through three series 0.75 um hvt PMOS against three parallel
0.42 um NMOS, so the net charging current is Wp Ip,on / 3 - 3 Wn In,off with
the per-um currents of the rails bench at the final pairs, and the delay
scales as vdd / I.

============ ============================ ========= ===========================
Corner       Wp Ip,on / 3 - 3 Wn In,off   Net       Delay over the one above
============ ============================ ========= ===========================
tt           22.04 - 0.0002 uA            22.04 uA
ss, 100 C    16.34 - 0.0000 uA            16.34 uA  1.20 (schematic bench 1.36)
ss, -40 C    12.13 - 0.0000 uA            12.13 uA  1.35 (schematic bench 1.27)
============ ============================ ========= ===========================

The leakage term has vanished with the wider windows. The hand figures stay
within 15% of the bench, which is as close as one device type can give now
that the worst arc at tt is a falling one and the buffers take a larger share
of each arc.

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
at the final pair give the device currents within 1% of the interpolated
sweep, and the binding unity-gain points, swept again on a four times finer
step, agree within 1 mV.


What is not covered
-------------------

Every figure here assumes ideal inner rails, and a clamped corner would be a
statement about ideal rails only. The rails and noise margins come from the
schematic or the extracted netlist without mismatch, and mismatch enters
only through the guard band and through signoff's 30 samples at tt. In the
first ``signoff run`` on the chosen window every margin row held, the least
sample at 22.9% for fa_qr_1 and 24.2% for cmp42_qr_1, and the least margin
over the six unconfigured corners was 19.0% (fa_qr_1 at ff, 100 C).

The drive targets rest on the schematic search at tt and on fa_2's schematic
delays, both run at ngspice's default reltol, which the corner-delay bench
found to move arcs by a few percent. The plan runs the chosen point and its
two neighbours on extracted netlists before their currents become targets;
the chosen point is now drawn and extracted (the corner-delay table above),
but its neighbours were not, and that stands in ``signoff/pending``, as do
the energy study on extracted netlists and the three corner-delay rows that
miss. The corner-delay bench's energy is the mean over single-input steps,
not the energy study's random vectors, and its fanout-of-four load is a
capacitor, not four copies of the cell.
