=====================
sorfeed design faults
=====================

Each entry is a design failure met while the circuit was built, with its
cause and the fix that was taken. Figures come from schematic runs at the
corner named.

1. Input match missed
=====================

The first core (Rc1 80 ohm, Rf2 350 ohm, Rf1 240 ohm) gave Zin near 110 ohm
and S11 of -9 dB at tt. Rc1 took more than half of the collector current of
Q1 away from the Darlington, so the global loop gain was near 1.3. Rf2 was
raised to 555 ohm and Rf1 lowered to 191 ohm, which brought Zin to 60 ohm
and S11 to -16 dB at tt with S21 still at 20 dB.

2. Q1 over the emitter current budget
=====================================

With Q1 at Nx 4, Rc1 passed 14 mA at fast_hot, where n1 sits lowest, and Q1
carried 3.5 mA an emitter. Q1 and Q1d were raised to Nx 6, and Rc1 was
widened to 12 um so that it stays within 1.2 mA/um.

3. Vce of Q2b at the limit at fast_cold
=======================================

OUT follows VCC through Rcc and Rf2 with a slope near 0.83, and rppd's
process spread adds to it, so OUT spans about 0.4 V between slow_cold and
fast_cold. With Rcc at 118 ohm Vce of Q2b reached 1.50 V at fast_cold. Rcc
was raised to 127 ohm, which leaves Vce near 1.43 V there and Vbc of Q2b
slightly negative at slow_cold.

4. Rd2a below its start-up limit
================================

Widening Rd2a from 2 to 3 um for current density left it at 369 ohm, under
the 450 ohm that keeps a saturated Q2a below 3.5 mA. Its length was raised
to 5.4 um (490 ohm).

5. Servo polarity
=================

A first scratch servo drove VBIAS down when e2 rose. With Q1 off, n1 rose,
the Darlington saturated and e2 rose further, so the loop latched with Q2b
saturated and S21 at -28 dB. The servo must raise VBIAS when e2 rises.

6. Servo error followed the resistor tolerance
==============================================

A plain mirror with a resistor load set VBIAS from an absolute rppd value
and the supply, so the output-stage current moved by 10 %. The sense
current is now compared with a copy of IREF at a high-impedance node (x),
which makes the DC loop gain independent of any absolute resistor.

7. Servo crossing on the RB-Cf1 pole
=====================================

Cf1 seen through its Miller effect puts the pole of RB and Cf1 near 1 MHz,
inside the servo loop, and a dominant pole at VBIAS would need nanofarads.
A lag network at x (7.8 kohm and 10 pF) lowers the mid-band gain so that the
loop crosses at 2 to 4 MHz on that pole, with 66 degrees or more of margin.

8. Bias devices over BVCEO with IREF missing
============================================

With IREF open, Q1 turned off, Q2b reached 4.1 mA an emitter and the off
bias HBTs saw 1.85 to 2.6 V. A divider now holds VBIAS at a safe default, a
weak keeper turns the VBIAS source off, and cascodes gated from the IREF pin
shut the sense collectors. The worst case is now 3.27 mA an emitter and
1.49 V at fast_cold.

9. IREF held VCCA up in power-down
==================================

IREF kept flowing through the beta helper into VCCA, which stayed near
0.4 V with PD high. A clamp on the IREF pin now takes the current.

9a. VBIAS source too weak
=========================

Msrc at a small width could not beat the Qs sink, so the servo railed. It
was widened to 20u/1u.

9b. Sense HBT near saturation
=============================

With Mp1 and Mp2 at W/L 1, Qout had only 0.24 V across it at slow_hot. The
mirror was raised to W/L 4, which lowers its Vsg.

9c. VCCA slow to fall in power-down
===================================

The OUT coupling capacitor discharged through Rcc into a 1 um VCCA clamp,
so VCCA fell slowly after PD rose. The clamp was widened to 10 um.

10. Coupling capacitor held OUT low in the op bench
===================================================

A 1 uF DC block on OUT charged through Rcc with a 127 us time constant, so
OUT was still at 0.55 V after 4 us, Q2b sat in saturation and the supply
power read 60.5 mW. The op and start-up benches use 100 pF, which settles
within the run.

11. HBT models stalled on sharp PD edges
========================================

A 10 ns PD edge stopped the transient at slow_hot with "timestep too small"
in Q1 and Q1d. PD is a static pin, so the benches use slow edges: 100 ns at
first, now 200 ns in the start-up bench and 500 ns in the op bench (entries
24 and 25).

12. Loop cut on the wrong side
==============================

The first cut of the servo loop was at the VBIAS end of RB. RB carries the
signal forward into IN, so the cut reversed the loop and the return ratio
came out near -0.5. The cut is now at the IN end of RB, on the side that
returns the signal, and gives a DC loop gain of 2840 at tt.

13. Start-up with Q1 off
========================

After the supply ramp and after PD is released, Q1 stays off until IN has
charged Cf1 through RB and the servo has brought VBIAS up. The Darlington
saturates meanwhile. In the first cut Q2b stayed above 1.2 times its final
current for 0.52 to 0.78 us, not the 100 ns that the RB-Cf1 time constant
alone suggests, because the servo's lag network sets the recovery. Q1 sees
up to 1.92 V with no current and Q2b up to 1.70 V. This is not fixed yet
(attempt 1 in entry 17).

14. Servo offset under mismatch
===============================

In 20 fixed-seed mismatch samples at tt the output-stage current first
spread from 10.2 to 15.1 mA against 12.0 mA nominal. In the worst sample
the Qs sink carried 154 uA instead of 100 uA, and because its emitter shared
Rref with the reference HBT, the reference drop rose by 19 %. Qs now has its
own 1 kohm emitter resistor and Rref (449 ohm in six strips) carries only
the reference and copy currents. The spread is now 10.84 to 12.62 mA, and
one sample still falls below the 11 mA row. A larger reference drop or
larger sense devices would narrow it further.

15. Rf2 took Q1's current at slow_cold
======================================

At slow_cold and 2.375 V only 0.33 V was left across Rc1, and Rf2 carried
1.9 mA of Rc1's 4 mA as DC from n1 to OUT, so Q1 ran at 2.06 mA. The global
loop gain fell, S11 reached -10.2 dB and the pulse rise 42.9 ps. A shorter
Rc1 does not help, because gm1 x Rc1 is set by the voltage across Rc1. Rf2
is now AC-coupled through Cf2 (22 pF in three 70 um plates, 13 MHz with
Rf2), so Q1 takes the whole Rc1 current (3.8 mA at slow_cold, 2.375 V).

16. OUT lost its DC lift with Rf2 AC-coupled
============================================

Without Rf2's DC, OUT follows VCCA less Rcc x 12 mA, and with Rcc at 127 ohm
it fell to 0.70 V at slow_cold and 2.375 V, with Q2b at Vbc +0.38 V. Rcc was
shortened to 110 ohm, which puts Vce of Q2b at 1.36 V at fast_cold and
2.625 V. OUT now spans 0.9 to 1.44 V over corners and supply, against a
window of about 0.35 V between Vbc of Q2b at -0.1 V and Vce at 1.4 V, so Q2b
still sits near Vbc +0.1 V at the slow corners at 2.375 V (listed with the
vbc_max row).

17. Saturated Darlington with IREF missing
==========================================

With Rcc at 110 ohm and IREF open, Q2b saturated through Rcc at 22.9 mA, or
3.8 mA an emitter at fast_cold and 2.625 V. Raising the VBIAS divider to
0.375 VCCA, so that Q1 would hold n1 down, turned the Darlington off at
fast_hot and left 2.36 V across Q2b, because the window between a
saturated and an off Darlington is only tens of millivolts of VBIAS. The
divider was restored to 0.349 VCCA and Q2b raised to Nx 8, which keeps its
saturated current at 2.9 mA an emitter. The same change is attempt 1 on the
start-up emitter current of entry 13. Q2a, fed through Rc1 with Q1 off and
no longer unloaded by Rf2's DC, then reached 4.6 mA in one emitter after PD
release at fast_hot and was raised to Nx 2 (2.7 mA).

18. op bench stalled at fast_cold
=================================

With Rf2 AC-coupled the op bench's 100 ns supply ramp stopped with
"timestep too small" in Q2a at fast_cold and 2.625 V. The ramp is now 1 us,
which the start-up bench already used.


19. Substrate capacitance of the MIM plates
===========================================

On the first extraction the three Cf2 plates put about 140 fF on OUT with
their bottom plates, and S22 at slow_hot rose to -9.9 dB against -12.1 dB
on the schematic. The five Cf1 plates put 248 fF on e2, which raised the
pulse overshoot at fast_hot by about 2 %. Turning Cf2 over does not help,
because f2 follows OUT through the plate. Cf2 is now one plate (7.4 pF,
39 MHz with Rf2) and Cf1 three (22 pF), which S11 at 100 MHz allows.

20. Header fingers in the extracted netlist
===========================================

The header was drawn as eight PCells of 90 fingers. The extraction holds
every finger as a device, and with 720 HV PMOS a pulse run on the
extraction was still going after 10 minutes. PD is static, so the header
now uses six 150 um fingers an instance, and the pulse run takes 24 s.

21. Loop bench with the top listed beside its blocks
====================================================

Listing the wired top together with its two blocks as the loop bench's
cells gave a netlist that defines each block twice, and the bench stopped.
The schematic-only runs list the top alone.

22. Servo step overshoot
========================

The step bench's IREF step overshot the Q2b current by 41 % of the step at
fast_hot (row limit 25 %). Attempt 1 enlarged Cz from 10 to 16 pF, which
moved the servo's zero down but left 40.6 %. The cause is a forward path:
Qs copies IREF, so a step of IREF moves the VBIAS sink current at once, and
VBIAS jumps before the servo acts. Attempt 2 filtered the base of Qs with
50 kohm and 8.4 pF to ground, which gave 21 % but stopped the op bench at
the PD edge with "timestep too small" in Q1d. Attempt 3 returns the filter
capacitor to VCCA, which gives 9.6 to 19.2 % over the corners, schematic.

23. Vout/Ipd peaking at the fast corners
========================================

With the photodiode and bond wire at IN, Vout/Ipd peaked by 2.6 dB at
fast_hot on the extraction (row limit 1 dB), where the 0.5 nH wire
resonates with the 100 fF photodiode near 22 GHz. On the schematic a
smaller Cpk (2.0 and 1.3 pF) changed the peaking by less than 0.7 dB
(attempt 1). A larger Rf1 lowers the loop gain at the fast corners and
damps the resonance: at 243 ohm the peaking fell to 0.4 dB but S11 at
slow_cold rose to -10.5 dB (attempt 2), and at 295 ohm S11 missed its row
(attempt 3). Rf1 is now 230 ohm.

24. Start-up bench stalled on the extraction
============================================

With the filter on the sink's base, the start-up bench on the extraction
stopped at the PD release edge at slow_hot and 2.625 V with "timestep too
small" in Q2b. The PD edges of the bench are now 200 ns, and every corner
runs.

25. Sink filter returned to VCCA
================================

With the filter capacitor of entry 22 returned to VCCA, the step bench's
50 mV VCC step moved the Q2b current by 15.6 % at fast_hot, against 3.7 %
without the filter, because the capacitor carried the step straight to the
sink's base. It now returns to ground, and the op bench's PD edge is
500 ns, at which the stall of entry 22 does not occur. The VCC step then
moves the current by 3.2 to 3.8 %, schematic.

26. Vce of Q1 after PD release
==============================

Q1 carries no current after PD release until IN has charged Cf1 and the
servo has recovered, so its collector follows n1 and reaches 1.93 V at
slow_hot and 2.625 V (extracted). Attempt 1, on a scratch copy of the
schematic only: a 52 kohm bleeder from Q1's collector to ground keeps Q1d
conducting, which held Q1 at 1.63 V in the start-up bench at fast_cold but
not under the 1.5 V row, and Q2b still reached 1.65 V in the supply ramp.
It was not taken into the design, and the row stays open.


27. Two-pole model against the transistors
==========================================

With equations (9) and (10) extended only by the Miller Cmu, Ccs, the pads,
the wiring, Rc1 and re, and the output stage taken as one pole from every
capacitance on n1 and OUT, the model gave 27 to 30 % less bandwidth than the
extracted transistors at every corner (scratch runs against the transistors'
sparam runs, 2026-12-23). An AC run that drove IN and read n1, b2 and OUT
showed why: in the signal path the local loop keeps n1 flat to 20 GHz, and
the roll-off comes from the Darlington's base node and OUT. The output stage
was therefore split at the local loop, whose two poles equation (11)
closes, and the global loop was closed around the input pole and that pair.
The attempts at the model's own 7 % target were then as follows, each from
the model bench's recorded inputs (amplifier.json of the bench runs of
2026-12-23) at the five corners.

=========  ==========================================================  ==================
Attempt    Closed-loop denominator                                     Bandwidth error
=========  ==========================================================  ==================
1          input pole and local pair closed by T                       -1.5 to +8.0 %
2          as 1, with a loop-gain zero at the OUT node                 -16.0 to -6.9 %
3          loop gain over b2 only, (1 + s/omega_q)/(1 + s/omega_b2)    -11.2 to -3.9 %
4          as 3, with Cpk's lift of G_m1                               -6.1 to -1.2 %
=========  ==========================================================  ==================

Attempt 1 missed the 7 % target at fast_cold. Attempt 2 took the whole
output node out of the loop, which overstates the feedback at high
frequency. Attempt 3 left the open-loop bandwidth 2 to 8 % short, most at
the hot corners, where Re1 is largest and Cpk lifts G_m1 most. Attempt 4 is
the model as built (datasheet section 8): its open-loop bandwidth lies
within 2.1 % of the transistors', and its closed-loop error is 1.2 to
6.1 %. The remaining error is largest at fast_hot, where the model is
6.1 % slow.

28. Model fault not caught
==========================

The first run of fault_model (Rf1 written 4 um wide) was not caught: the
model's S21 peaked by 0 dB at every corner. The two-pole form then kept the
pair of D's roots whose farther root lay nearest 0, and both for the design
and under the fault this was a pair of real roots that the zeros at
omega_b2 and omega_k nearly cancel, so the model lost D's complex pair. The
two-pole form now keeps the pair that, moved to the -3 dB frequency of the
whole response, follows it best, which is the complex pair at every corner.
The design's bandwidth figures are unchanged, its model peaks by 0.05 to
0.41 dB, and under the fault by 0.60 to 1.65 dB, which the model_peaking row
catches (``signoff run signoff/sorfeed.toml --only faults``, 2026-12-23).

29. Two fault builds drawing at once
====================================

With two planted circuit faults, the sign-off run builds both layouts at
the same time, and fault_sparam's build failed with "No such file or
directory: '/tmp/bondpad_code_pre.py'" from the kit's PCell library. The
library writes each preprocessed PCell module into the temporary folder
under a fixed name and deletes it after the import, so one KLayout run
removed the other's file. The Makefile now gives every KLayout run the
project's own build/tmp as its temporary folder.

30. Gain lost with the global loop from b2
==========================================

The first DC-coupled loop kept Rf1 at 230 ohm and took it from b2 instead
of e2. Vout/Ipd at 1 GHz fell from 687 to 390 ohm and S21 from 21.6 to
18.5 dB at tt, and S21 reached 15.6 dB at slow_hot. Within the band b2
follows Q2b's collector current through Re2 + 1/g_m and Q2b's emitter
resistance, about 1.5 times Re2, because v_be = i_c/g_m up to fT, so Cpi
does not tie b2 to e2 there. Rf1 was raised to 350 ohm and Rf2 to 700 ohm
(wired schematic, 2026-12-23).

31. Servo pumped by the overload
================================

With Qout's emitter on e2, the 85 mV dip of e2 during a 2 mA pulse raised
Qout's current about 26 times for 0.3 ns and pumped charge into the
compensation. The output then sat 1.4 to 1.9 mV below its baseline from
10 to 40 ns and recovered over microseconds, against a 0.85 mV band (tt).
Each sense emitter now has 5 kohm, and Qout's side is filtered by 2 pF to
ground (10 ns), so the same dip moves the servo by well under 1 %.

32. Sense pair starved by its emitter resistors
================================================

The 5 kohm emitter resistors of Qout and Qm first had no partner in Qref's
emitter, so both ran near 0.5 uA instead of 20 uA, the keeper's current
set the balance, and Q2b drifted to 13.3 mA at slow_cold. Qref got 500 ohm
(a tenth, drawn ten times wide), so all three drop 0.1 V. The keeper's
0.4 to 0.8 uA still moves e2 by 2 to 4 mV through 5 kohm, which Rref's trim
from 449 to 431 ohm centres.

33. Overload stored in Cf2
==========================

With Cf1 gone and Rf2 still AC-coupled by Cf2 (7.4 pF), the output was
5.5 mV off its baseline at 1.5 ns and 2.7 mV at 3 ns after a 2 mA pulse,
because n1 fell from 1.87 to 1.29 V and Cf2 took that charge (tt). Rf2 was
DC-coupled. Its 1 to 2 mA from n1 to OUT now comes out of Rc1, so Q1 runs
at 2.4 to 2.9 mA at slow_cold, and the first recovery was 1.7 to 2.4 ns.

34. VBIAS drive at its floor
============================

With a 492 ohm bleed, VBIAS fell to 0.33 V at slow_hot and the bleed took
all of Rf1's current, so the VBIAS source carried 40 uA and the servo lost
most of its gain there. The bleed was lowered to 400 ohm, which leaves the
source 0.2 mA at slow_hot and about 2 mA at fast_cold.

35. Servo too slow with 10 pF
=============================

One pole of 10 pF put the servo's crossing at 0.30 MHz at tt, and the Q2b
current still moved by 0.37 % between 4.5 and 5 us in the step bench,
which refuses such a start. One 5 pF plate gives 0.35 MHz (slow_hot) to
0.87 MHz (fast_cold) with 90 degrees of margin, and the settling after an
IREF step is 0.4 to 1.2 us.

36. Peaking with the ESD diodes on IN
=====================================

The kit's diodes add about 45 fF on IN, which moves the bond-wire
resonance down into the band. The attempts below were run on the wired
schematic and judged on Vout/Ipd peaking (row 1 dB) at fast_cold against
S11 and the rise at the slow corners:

=====  ===============================================  ================================
Try    Change                                           Result
=====  ===============================================  ================================
1      Rf1 250 to 350 ohm, Cpk 1 to 3 pF                1.3 to 3.7 dB; at 350 ohm S11
                                                        -11.3 dB and rise 39.7 ps at
                                                        slow_hot. Cpk moved it 0.2 dB
2      8 to 15 ohm in series between IN and Q1's base   0.5 to 1.8 dB, but S11 -9.5 dB
                                                        and S21 14.9 dB at slow_hot
3      40 to 80 ohm with 100 to 200 fF from IN to       2.4 to 3.8 dB, bandwidth down to
       ground                                           11 to 21 GHz
4      Q1 and Q1d Nx 6 to 5                             0.6 dB less at the same Rf1
5      Re2 7.4 to 5 ohm with Rref scaled                1.8 dB more gain, but Q2b at
                                                        13.4 to 14.6 mA at the slow
                                                        corners; dropped
6      Rf2 555 to 700 ohm with Rf1 350 ohm              0.87 dB, S11 -10.9 dB at
                                                        slow_cold
7      50 to 100 fF from OUT to ground, after the       0.9 to 2.1 dB at fast_hot; at
       extraction                                       100 fF S22 -10.3 dB and rise
                                                        43 ps at slow_hot
=====  ===============================================  ================================

Moving the n1 clamp next to Q2a removes 18 fF of n1's wiring, and with
n1's wire estimate at 34 fF the peaking rose to 1.6 dB at fast_cold,
because the pole at n1 damps the local loop. Cn1 (20 fF of MIM) brings n1
back to about 50 fF. Above about 80 fF on n1 the overshoot rose to 7 to
10 %.

The drawn ESD diodes then brought 38 fF of wiring onto IN against the 6 fF
estimated, and the extraction carries less on OUT and e2 without the Cf1 and
Cf2 plates, so the extracted peaking is 3.19 dB at fast_hot and 3.01 dB at
fast_cold (``signoff run signoff/sorfeed.toml``, 2026-12-23), while the
pulse overshoot stays at or below 1.7 %. Attempt 7 shows the remaining
trade: the capacitance that damps the peak at the fast corners costs the
S22 and rise margins at the slow ones. The row stays open.

37. Model error with the loop from b2
=====================================

With Rf1 from b2 the pole equations first kept Re2 alone as the feedback
resistance and gave the bandwidth 9.2 to 21.6 % wrong on the schematic. The
attempts, as errors at tt, slow_cold, slow_hot, fast_cold and fast_hot:

=====  ================================================  =========================
Try    Form                                              Error (%)
=====  ================================================  =========================
1      equations unchanged                               16.4, 12.4, 9.2, 21.6, 18.3
2      report's form with Re2 + 1/g_m2b                  3.7, 5.4, 6.7, 3.5, 3.9
3      b2 as a voltage tap, G_m2 times k_b2              1.1, 3.3, 4.5, 0.6, 0.4
4      as 3, with Rf1 in tau_b2                          2.0, 4.4, 5.8, 1.1, 1.4
5      as 3, with Rf1's forward current in A_V (built)   1.0, 3.2, 4.5, 0.6, 0.4
=====  ================================================  =========================

On the extraction the same form is 4.7 to 7.6 % slow, the worst at
fast_hot, so the model's own 7 % target is missed there while the 15 %
row holds.

38. Gain lost to the regulated drop
===================================

With the header regulating VCCA to n1 plus a fixed drop, the first cut
(Rc1 80 ohm rppd, drop 0.23 V, Rcc 74 ohm, Rf2 700 ohm, Rf1 350 ohm, Re2
7.4 ohm) gave S21 of 12.7 dB at slow_hot and S11 of -7.5 to -8.7 dB at every
corner on the wired schematic (scratch runs, 2026-12-23). The first
stage's gain follows the drop across Rc1 over kT/q, not Rc1's value, and
the drop had fallen from 0.36 to 0.86 V to about 0.25 V, of which Rf2's DC
took a quarter. A lower Rc1 (50 or 40 ohm) only added current and lost
0.3 dB more. The attempts, as S21 at slow_hot and the worst S11:

=====  ================================================  ====================
Try    Change                                            S21, S11 (dB)
=====  ================================================  ====================
1      Rc1 50 ohm                                        12.6, -7.5
2      Rf2 1 kohm                                        13.8, -8.1
3      Rc1 and Rx in rsil, so the drop follows T         15.8, -9.3
4      as 3 with Re2 5 ohm, Rf2 1.5 kohm                 18.4, -9.5
5      as 4 with Rf1 250 ohm and Rf2 3 kohm (built)      17.6, -14.8
=====  ================================================  ====================

Rc1 and the regulator's reference resistor Rx are rsil, so Q1's current is
their ratio times IREF/2 at every corner, while the drop grows with
temperature like kT/q and keeps the first stage's gain nearly flat. Re2 at
5 ohm frees 35 mV of n1 for the drop, and Rf2 at 3 kohm takes 0.18 mA of
Rc1's current instead of 0.9 mA.

39. Regulator stuck off at start-up
===================================

The first start-up circuit left VCCA at 0.05 to 0.86 V at four corners of
the op transient. The beta helper's collector sat on VCCA, so the mirror
line could not rise before VCCA, while the weak pull-down on the header
gate that should have turned the header on needed the line; the gate, 16 pF
coupled to VCC, followed the supply up. The helper became an NMOS follower
from VCC, and a detector on n1 pulls the gate down hard until n1 passes
about 0.7 V.

40. Error amplifier offset from the pull-down
=============================================

A 260 kohm start-up pull-down on the header gate, left on in regulation,
put 48 mV between rx and n1 (6 uA over the pair's transconductance) and
the drop 20 % above its design value. The pull-down now acts only while
n1 is low, and the offset is 2 to 3 mV.

41. Sense pair saturated below its cascodes
===========================================

With the cascodes of Qout and Qm gated from VCCA, both still sat at Vbc of
up to +0.16 V (fast_cold), because their collectors follow the PMOS mirror's
diode and the error node, not the cascodes. The mirror's diode sat low
with W/L 4 at 20 uA, and the error node low because the one-finger VBIAS
source needed 1.34 V of gate drive. The mirror was made W/L 16, the
cascodes 40 um, and the VBIAS source 24 fingers; the pair now sits at -0.19
V or lower.

42. Package bench that moved no ground
======================================

ngspice takes a node named gnd as the global ground, also where it is a
subcircuit's pin, so a bench that joins the amplifier's gnd to a chip
ground behind a bond wire leaves every device on the board's ground and
the wire carries nothing. A two-resistor deck shows it. The package
figures of the second reading (mu of 0.19 and 0.08) were made that way. With
the ground renamed in the bench's copy of the netlist, 0.25 nH in GND and
both 50 ohm ports on the board's ground, S21 peaked 13 dB above its 1 GHz
value near 13 GHz and S11 rose above 0 dB inside the band at tt: the
output's load current flows through the ground lead, and at 10 GHz its
16 ohm times the amplifier's gain of 10 over the 50 ohm load returns more
than the input. No damping on the chip changes that product. In the
channel the load of OUT is the discriminator on the same chip, and with
the output port returned to the chip's ground the least mu is 1.33 or more
on both package variants.

43. Vce of Q2b through the supply ramp
======================================

Through the 1 us supply ramp Q2b reached 1.66 V at slow_cold and 2.625 V,
and Qref 1.65 V at 0.3 us (scratch run, 2026-12-23), against 1.73 V and
1.68 V before the regulator. While VCCA passes from two Vbe to two Vbe plus
the drop, Q2b carries little current, OUT sits within Rcc's small drop of
VCCA and Vce(Q2b) is near VCCA less e2, so any slow ramp crosses 1.5 V.
Qref's peak comes from the ideal IREF source, which drives the pin above
VCC while the supply is below 1 V. The attempts: the regulated VCCA (1.73
to 1.66 V), the NMOS helper from VCC (Qref 1.68 to 1.65 V), and a start-up
clamp on OUT, worked by hand and not built. Holding Vce(Q2b) at 1.5 V through
the window takes about 4 mA out of OUT (0.3 V over Rcc), which an NMOS of
about 20 um gives with 20 to 30 fF on OUT, and the clamp must let go once n1
passes two Vbe. n1 settles at 1.71 to 1.96 V over the corners while an HV
NMOS threshold moves by about 0.15 V, so no fixed threshold both lets go at
fast_hot and holds through the window at slow_cold.

On the extraction (sign-off run, 2026-12-24) the worst is 1.68 V at
fast_cold, 0.5 us after PD is released: the detector turns the header fully
on, VCCA rises toward VCC before the error amplifier has slewed the header's
gate back, and OUT follows it while the servo settles Q2b's current. A
fourth attempt weakened the start-up pull-down (1 x 4 um and 0.5 x 10 um in
place of 4 x 0.5 um, schematic): VCCA then passed the window more slowly,
and the peak rose to 1.70 V at slow_cold and 1.68 V at fast_cold, so the
4 um device stays.

44. Gain shelf below 300 MHz
============================

The header is a current source above the regulator's crossing (1.5 to
5.4 MHz), and the 20 pF on VCCA reaches the load's impedance only near
200 MHz, so VCCA carries part of the output current's signal in between.
S21 is 16.8 dB at 10 MHz against 18.9 dB at 1 GHz, S11 at 100 MHz is
-15 dB instead of -32 dB, and the group-delay variation rose from 2 to
14 ps (wired schematic, tt). An ideal 1 uF on VCCA removes the shelf.

45. Pulse overshoot on the extraction of the regulated circuit
==============================================================

The first extraction of the regulated circuit (Rf2 3 kohm, Re2 6 ohm, Q2b
Nx 12, Cn1 20 fF) overshot by 11.2 % at slow_hot against the 10 % row,
where the wired schematic had given 3.9 %: the drawn n1 carries 44 fF of
wiring besides Cn1, and e2 and b2 more than their estimates. The attempts,
on the extracted netlist with the circuit edited to match, as the
overshoot at slow_hot and S22 at fast_cold:

=====  ================================================  =====================
Try    Change                                            Overshoot, S22
=====  ================================================  =====================
1      Cn1 removed                                       8.9 %, -10.5 dB
2      Rf1 270 ohm                                       10.2 %, -10.2 dB
3      Rf2 2 kohm                                        9.9 %, -10.2 dB
4      1 with Cpk 1.5 or 0.75 pF                         9.2, 9.4 %
5      1 with Rf2 1.5 kohm                               6.4 %, -10.0 dB
6      1 with Re2 7 ohm                                  8.7 %, -11.4 dB
7      1 with Rf2 1.5 kohm and Re2 7 ohm (built)         6.3 %, -10.7 dB
=====  ================================================  =====================

Stronger local feedback damps the output stage, and a larger Re2 raises
the output impedance that the stronger feedback lowers. The sign-off run
of the built circuit gives 5.9 % at fast_hot and S22 of -10.8 dB at
fast_cold.

46. Q2b's spread under mismatch
===============================

After the regulator, Q2b spread from 11.1 to 13.35 mA over the 20 mismatch
samples (sigma 0.6 mA), out of its 11 to 13 mA row. Runs with each device
class's mismatch alone (schematic, tt, 12 samples) gave sigma of 0.57 mA
from the HBTs, 0.15 mA from the MOS and 0.08 mA from the resistors, and
sample 8 put Qout's emitter 10 mV above Qm's. Qout and Qm of four emitters
instead of one changed nothing, because the kit draws one mismatch a
device whatever its emitter count. Four repeated instances each, Qx as
five instances and a PMOS mirror of four times the area brought sigma to
0.38 mA (schematic) and the extracted samples to 11.21 to 12.38 mA.
Magic's match leaves repeated HBTs on the same nets unnamed, so the
project's own extraction gives them their circuit names for the benches'
probes.
