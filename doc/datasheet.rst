=================
sorfeed datasheet
=================

1. Design
=========

sorfeed is a 50 ohm matched wideband post-amplifier in IHP SG13G2 for the
receive channel of a pulsed LIDAR chip. It takes the current pulse of an
off-chip photodiode, arriving over a double bond wire, and drives the 50 ohm
input of the timing discriminator.

The circuit is the Kukielka dual-feedback amplifier of the National Science
Council integrated project final report, sub-project 8, "HBT IF integrated
circuits and post-processing research" (National Taiwan University, 2004),
year 1, sections 3 and 4. Q1 is a degenerated common-emitter input stage. Q2a
and Q2b form a resistive Darlington with local shunt feedback through Rf2 and
series feedback through Re2. Rf1 closes the global shunt-series loop from
the base of Q2b (b2) to IN, DC-coupled, and sets the input match. Cpk across Re1 is the emitter peaking
capacitor. A servo in the bias block compares e2 with IREF x Rref and drives
the base of Q1 through RB, so that the output stage carries 12 mA at every
corner.

Both blocks are drawn by one klayout.db script (section 6), and every figure
of sections 3 to 5 and 8 comes from their capacitance-only extraction unless
it is marked otherwise. Section 8 also gives the figures of the two-pole
Verilog-A model, marked as the model's. Unless a section names another run, the run is
``signoff run signoff/sorfeed.toml`` of 2026-12-23. The operating-point
figures come from the same extracted netlists, which at DC equal the
schematic.

1.1 Regulated analog supply
---------------------------

The PD header between VCC and VCCA is the pass device of a loop. The
Darlington pins n1 at Vbe2a + Vbe2b + Ve2, and an error amplifier in the
bias block drives the header's gate so that VCCA sits at n1 plus the drop
of IREF/2 across Rx. Rx is rsil like Rc1, so Rc1 carries IREF/2 x Rx/Rc1
and Q1 runs at a fixed current near 3.3 mA at every corner and supply.
The drop follows rsil's temperature coefficient, from about 0.21 V at
fast_cold to 0.40 V at slow_hot, which keeps the first stage's gain (the
drop over kT/q) nearly flat over temperature. VCCA does not follow VCC,
and neither do OUT and the supply current.

The loop must regulate at 2.375 V, because a header at dropout passes VCC
to VCCA at 0 dB. n1 is highest at slow_cold (1.93 V), where VCCA settles
at 2.21 V and leaves 0.17 V across the header at 2.375 V. The choice of
drop, Rc1 and Vbe stack follows from that headroom and the gain at
slow_hot, where kT/q is largest.

=====================  ===================================================
Choice                 Reason
=====================  ===================================================
Rc1 and Rx in rsil     fixed Q1 current, drop growing with temperature
Re2 7.0 ohm            93 mV at e2 keeps n1 inside the header's headroom
Rf2 1.5 kohm           damps the output stage's local loop
Rf1 250 ohm            matches IN at the regulated Q1 current
Rcc 71 ohm             OUT at 1.27 to 1.33 V, 0.40 V or more above one Vbe
Rd2a 50 ohm            Q2a's collector above n1 inside the regulated drop
=====================  ===================================================

The error amplifier is an HV NMOS pair with a PMOS mirror from VCC and a
25 uA tail. The header's 16 pF of gate capacitance is the loop's dominant
pole and the 20 pF of decoupling on VCCA (section 3.2) the second, so the
loop crosses at 2.1 to 8.8 MHz. A detector holds the header gate low while
n1 is below about 0.7 V, so the regulator starts from an empty VCCA. The
tail and that pull-down return through a switch gated from the mirror
line, and PD pulls the gate to VCC, so the header stays off with PD high
or with IREF missing, and the whole amplifier is then off.

2. Ports
========

The ports of the top cell, sorfeed, are listed below.

======  =========  ===================================  ======================================
Port    Direction  Level                                Function
======  =========  ===================================  ======================================
VCC     supply     2.375 to 2.625 V                     single supply
GND     supply     0 V                                  ground and substrate
IN      input      0.86 V DC at tt, 0 to 20 uA DC in    50 ohm RF input from the photodiode
OUT     output     1.31 V DC at tt                      50 ohm RF output, AC-coupled load
IREF    input      200 uA into the pin, 1.5 to 1.9 V    bench reference current
PD      input      static, 0 or VCC                     high powers the amplifier down
======  =========  ===================================  ======================================

3. Electrical characteristics
=============================

The figures below hold at the five corners (tt at 2.5 V and 27 C, slow and
fast process with wcs or bcs passives and HBTs, at 2.375 or 2.625 V and -20
or 85 C), on the extracted blocks, from ``signoff run
signoff/sorfeed.toml`` of 2026-12-24. The limits are those of the
specification, and the rows below the group delay and noise figure are the
project's own.

======================================================  ===============  ========  ======================
Figure                                                  Limit            tt        Worst corner
======================================================  ===============  ========  ======================
S21 at 1 GHz                                            at least 15 dB   17.9 dB   16.9 dB, slow_hot
-3 dB bandwidth above 1 GHz                             at least 10 GHz  23.0 GHz  19.6 GHz, slow_hot
Largest S11, 0.1 to 6 GHz                               at most -10 dB   -14.1 dB  -13.4 dB, fast_cold
Largest S22, 0.1 to 6 GHz                               at most -10 dB   -15.6 dB  -10.8 dB, fast_cold
Least mu, 10 MHz to 50 GHz                              above 1          1.46      1.37, fast_cold
Group-delay variation, 0.5 to 8 GHz                     at most 15 ps    15.7 ps   16.8 ps, fast_cold (missed)
Noise figure at 2 GHz                                   at most 6 dB     5.0 dB    5.4 dB, slow_cold
Pulse overshoot                                         at most 10 %     3.8 %     5.9 %, fast_hot
Pulse rise time, 10 to 90 %                             at most 50 ps    25.1 ps   27.6 ps, slow_cold
Supply power, IREF included                             at most 80 mW    44.6 mW
Least loop phase margin, photodiode, bond wire at IN    at least 45 deg  75.7 deg  74.5 deg, fast_cold;
                                                                                   a 50 ohm source at IN lowers the servo's margin
Model bandwidth against the transistors                 at most 15 %     10.7 %    12.9 %, fast_cold
S11 at 100 MHz                                          at most -11 dB   -14.1 dB  -13.4 dB, fast_cold
Vout/Ipd peaking above 1 GHz                            at most 1 dB     2.26 dB   2.73 dB, fast_cold (missed)
Vout/Ipd at 1 GHz                                                        414 ohm
Model bandwidth error, own target                       at most 7 %      10.7 %    12.9 %, fast_cold (missed)
Model S21 peaking                                       at most 1 dB     0.17 dB   0.25 dB, slow_hot
======================================================  ===============  ========  ======================

The group delay and the noise figure are stretch goals; the group delay
misses its 15 ps because of the gain shelf below 300 MHz (section 3.2). In
20 fixed-seed mismatch samples at tt, S21 at 1 GHz lies between 17.3 and
18.3 dB and the supply power between 42.5 and 46.1 mW. The missed rows
stand in signoff/pending with their reasons. Figure 1 shows the
S-parameters and figure 2 the pulse at every corner (``make plots`` after
the sign-off run).

.. figure:: img/sparam.png

   Figure 1. S21, S11 and S22 at the five corners, extracted layout.

.. figure:: img/pulse.png

   Figure 2. Output at 50 ohm for the 200 uA, 200 ps photodiode pulse,
   extracted layout.

3.1 The amplifier in its channel
--------------------------------

A LIDAR receiver must see a faint far echo a few nanoseconds after a bright
near one, and the photocurrent reaches IN directly from the photodiode. The
global loop is therefore DC-coupled (section 7.1), the servo crosses below
1 MHz with one pole, and Rf2 carries DC, so that no capacitor in the signal
path stores an overload. Below the servo's crossing Vout/Ipd falls as one
first-order high-pass, which also rejects ambient light. The figures below
come from the pulse and overload benches on the extraction, with the
photodiode model and bond wire at IN and 50 ohm at OUT. The rows are the
project's own.

==============================================  =============  ========  ======================
Figure                                          Limit          tt        Worst corner
==============================================  =============  ========  ======================
Largest Vout/Ipd, 1 MHz to 1 GHz, over 1 GHz    at most 1 dB   0.01 dB   0.04 dB, slow_hot
Tail, 1 to 50 ns after the 200 uA pulse         at most 2 %    0.22 %    0.28 %, fast_cold
Recovery after 2 mA for 200 ps                  at most 5 ns   2.98 ns   3.45 ns, fast_cold
Vce of every HBT through the 200 uA pulse       at most 1.5 V            1.38 V, fast_cold
Vce of every HBT through the 2 mA pulse                        1.63 V    1.66 V, slow_cold
Peak of a lone 20 uA pulse                                     8.5 mV    7.6 to 9.3 mV
Residual under a 20 uA echo 3 ns later                         0.90 mV   1.19 mV, fast_cold
1 dB compression of the pulse peak                             716 uA    624 uA, fast_cold
==============================================  =============  ========  ======================

The Vce rows are judged at 2.625 V, the 2 mA figure is printed and has no
row. Q2b is the device at the largest Vce in both.
The recovery is the time from the end of the 2 mA pulse's falling edge
until the output stays within 10 % of the same corner's lone 20 uA peak of
its baseline, watched for 300 ns. Halving the bench's 40 ps maximum step
moves it by less than 10 % (the bench's comment gives the run). Figure 3
shows the 2 mA pulse and a 20 uA echo 3 ns later at every corner. The
recovery is set by Q2b's self-heating: the overload cuts Q2b off and cools
it, and it comes back with a higher Vbe and a lower current for a few
nanoseconds. With self-heating off in the amplifier's HBTs the recovery at
fast_cold is 0.5 ns (wired schematic, scratch run, 2026-12-24). Twelve
emitters in Q2b and 7 ohm of Re2 keep it at 3.45 ns at fast_cold, against
the 2 ns design target.
At fast_cold the output sits 3.0 mV above its baseline 1 ns after the
2 mA pulse and 0.57 mV at 5 ns, then below it by up to 0.59 mV from 10 to
100 ns, and returns to within 0.2 mV by 300 ns as the servo settles. After
the 200 uA pulse it stays within 0.17 mV of its baseline from 1 to 50 ns.

.. figure:: img/overload.png

   Figure 3. 2 mA, 200 ps photodiode pulse and a 20 uA echo 3 ns later,
   extracted layout, every corner.

IN, IREF and PD each carry the kit's diodevdd_2kv to VCC and diodevss_2kv
to GND, placed beside the pin in the block that owns it. The diodes put
about 45 fF on IN at its bias, and the extraction another 38 fF of wiring
on IN. The rail clamp between VCC and GND belongs to the chip's pad ring,
from the kit's I/O library, and is not part of sorfeed. OUT stays on chip
and has no diodes. The Vout/Ipd peak near 25 GHz reaches 2.73 dB at
fast_cold, which misses the project's own 1 dB row while the pulse
overshoots by at most 5.9 %. The attempts to damp it are recorded in
doc/failures.rst (entry 36), and the row stays in signoff/pending.

3.2 Supply, decoupling and package
----------------------------------

VCCA carries 20 pF of cap_cmim to GND in four 58 um plates, two beside the
Rc1 riser and two beside the Rcc riser, with their bottom plates on the
ground rail. The regulator (section 1.1) holds VCCA against VCC below its
crossing, and above it the header is a current source, so VCC ripple is
kept off OUT at every frequency below 1 GHz. The figures below come from
the supply and package benches of the same run, with the dark photodiode
and bond wire at IN and 50 ohm at OUT.

==============================================  ===============  ========  ==========================
Figure                                          Limit            tt        Worst corner
==============================================  ===============  ========  ==========================
Largest Vout/Vvcc, 1 MHz to 1 GHz               at most -10 dB   -21.2 dB  -19.7 dB, slow_cold
VCCA at rest                                                     2.12 V    2.01 to 2.21 V
Across the header at 2.375 V                                     0.38 V    0.17 V, slow_cold
Q1 current, both supply ends                    3.0 to 3.6 mA    3.30 mA   3.21 to 3.39 mA
OUT less Q2b's Vbe, both supply ends            at least 0.3 V   0.44 V    0.40 V, slow_cold
Least mu, channel load, both lead variants      above 1          1.46      1.37, fast_cold
Least mu, load on board ground, both variants   above 1          -0.45     -0.63, fast_cold (missed)
Supply power at 2.625 V                         at most 50 mW              48.0 mW, fast_cold
==============================================  ===============  ========  ==========================

The supply rejection, mu on the package and the supply power at each
corner are listed below (same run; mu with OUT's load on the chip's ground,
the lesser of the two lead variants).

===========  ==============  ==========  ===============  ===============
Corner       Vout/Vvcc       mu, leads   Power, 2.375 V   Power, 2.625 V
===========  ==============  ==========  ===============  ===============
tt           -21.2 dB        1.46        42.4 mW          46.8 mW
slow_cold    -19.7 dB        1.48        42.3 mW          46.8 mW
slow_hot     -23.4 dB        1.55        42.7 mW          46.9 mW
fast_cold    -20.2 dB        1.37        43.5 mW          48.0 mW
fast_hot     -22.6 dB        1.45        42.4 mW          46.8 mW
===========  ==============  ==========  ===============  ===============

At 2.5 V the power is 44.6 mW at tt. The design target for the supply rejection is -20 dB, met within 0.3 dB
at slow_cold. The power limit of 50 mW is the project's budget at
fast_hot, where it is 46.8 mW, and 44.6 mW at tt against 47 mW.

The package variants put 0.5 nH in series with VCC and 0.25 nH with GND,
or 0.25 nH and 0.1 nH. With bond wires of about 1 nH each, the first
assumes two VCC bonds and four GND bonds in parallel, and the second four
VCC bonds and a down-bonded ground paddle. The
photodiode, the input port and the bench sources return to board ground,
and PD, a static pin, is strapped to the chip's ground. With OUT's 50 ohm
load on board ground its current returns through the GND lead, whose
impedance times the amplifier's gain feeds back more than the input, and
the amplifier oscillates near 4 to 16 GHz (design faults, entry 42). In
the channel OUT is loaded by the discriminator on the same chip, and with
the load on the chip's ground the least mu is 1.37 or more on both
variants. The photodiode's return through the GND lead then adds to the
input loop's inductance, and the 200 uA pulse overshoots by 5.2 to 12.6 %
with 0.5 and 0.25 nH (9.7 % at tt) and 3.0 to 8.9 % with 0.25 and 0.1 nH,
against 2.2 to 5.9 % with ideal leads. The Vout/Ipd peaking is 2.5 to
3.4 dB. Both are printed by the package bench and have no row.

The header's current source and the 20 pF leave VCCA partly undecoupled
between the regulator's crossing (2.1 to 8.8 MHz) and about 300 MHz, so
the output's signal current moves VCCA there. S21 is about 2 dB lower at
10 MHz than at 1 GHz (wired schematic, tt) and the group-delay variation
reaches 16.8 ps on the extraction. An
ideal 1 uF on VCCA removes the shelf (design faults, entry 44).

4. Operating point
==================

The servo holds Q2b between 11.85 and 12.48 mA over every corner and both
supply ends, and 20 uA of DC photocurrent into IN moves it by at most
0.48 %. The regulator holds Q1 between 3.21 and 3.39 mA. Every emitter
carries at most 1.05 mA. Under mismatch Q2b spreads from 11.21 to
12.38 mA over 20 samples at tt. Rf1 brings about 0.4 mA of DC into IN,
which leaves through RB, so VBIAS sits 0.25 to 0.42 V below IN. With the
IREF pin open the header stays off and the whole amplifier is off. The
operating point is summarised below (same run as section 3).

==================================================  ==================  ======================
Figure                                              Limit               Worst case
==================================================  ==================  ======================
Vce of every HBT at 2.625 V                         at most 1.5 V       1.26 V, fast_cold
Vce of every HBT at 2.375 V                         at most 1.4 V       1.26 V, fast_cold
Vbc of every HBT, active                            at most -0.1 V      0 V, Q1d (missed)
Current per emitter, active                         at most 2.5 mA      1.05 mA, slow_hot
Q2b current                                         11 to 13 mA         11.85 to 12.48 mA
Q1 current                                          3.0 to 3.6 mA       3.21 to 3.39 mA
Shift of Q2b with 20 uA photocurrent                at most 5 %         0.48 %, slow_hot
Supply current with PD high                         at most 10 uA       0.09 uA, fast_hot
Current per emitter with IREF open                  at most 3.5 mA      0 mA
Vce with IREF open                                  at most 1.5 V       0.43 V, fast_hot
Supply power at 2.625 V                             at most 50 mW       48.0 mW, fast_cold
==================================================  ==================  ======================

The Vbc row is missed by the diode-connected Q1d alone, whose base and
collector are one node. Every other HBT sits at -0.1 V or below, with Q1
nearest at about -0.09 V at fast_cold (schematic). The power limit of
50 mW is the project's budget at fast_hot (46.8 mW there); fast_cold at
2.625 V is listed because it is the largest.

5. Loops, start-up and power-down
=================================

Each loop is cut at the pins of the devices found by the nets on them, so
that the cut holds on the extraction, and measured by double injection.
The beta-helper loop is measured with self-heating off in the reference
HBT, because the self-heating model gives that device a negative output
conductance in AC below about 30 MHz, which reads as a false
right-half-plane pole. The regulator's loop is cut at the gates of the
eight header instances, where its two sense paths (Rx into rx, and Rc1
with n1 into n1s) meet. The least margins below come from the loop bench
of the sign-off run of section 3, on the extraction, with the dark
photodiode and its double bond wire at IN; a 50 ohm source at IN, as on
the S-parameter bench, lowers the bias servo's margin.

================  ============  ================  =================
Loop              Gain, 1 kHz   Crossing          Least margin
================  ============  ================  =================
global (Rf1)      below 0.04    5.6 to 28 GHz     84 deg, slow_hot
local (Rf2)       below 0.01    none              no crossing
bias servo        29 to 190     0.30 to 1.07 MHz  78 deg, fast_cold
beta helper       3376 to 4195  36 to 66 MHz      75 deg, fast_cold
supply regulator  123 to 372    2.1 to 8.8 MHz    90 deg, fast_cold
================  ============  ================  =================

The servo crosses at 1.07 MHz at fast_cold, just above the 1 MHz budgeted.
A step of IREF by plus and minus 10 % moves the Q2b current by its 10 %,
and every step settles within 1 % in 0.84 us or less (slow_hot). A 50 mV
VCC step and 1 mA drawn from VCCA and released move VCCA, and Q1's current
settles within 1 % in 0.15 us or less.

PD pulls the header gate to VCC and turns on every clamp, so the n1 clamp
is released as the header turns on. A detector on n1 pulls the header gate
down while n1 is below about 0.7 V, so the regulator starts from an empty
VCCA after the supply ramp and after PD is released. Every bias current
then settles, Q2b within 1 % in 1.15 to 2.67 us (slow_hot, set by the
servo). The peak current per emitter is 2.42 mA (fast_cold). Before the
bias has settled, Q2b reaches 1.68 V collector to emitter at fast_cold and
2.625 V, 0.5 us after PD is released, where VCCA overshoots before the
error amplifier has slewed the header's gate back, and 1.65 V at slow_cold
during the supply ramp. Both miss the 1.5 V row, which is listed in
signoff/pending (design faults, entry 43).

6. Layout
=========

One klayout.db script, layout/sorfeed_layout.py, draws both blocks from the
kit's PCells and reads every device, its nets and its sizes from the circuit
files (``make layout``). The amplifier runs left to right from the IN pin,
with its ESD diodes beside it, to Q2b, with Re1 and Cpk under Q1's emitter,
RB beside Q1, and two decoupling plates beside the Rc1 riser and two beside
the Rcc riser on the ground rail. The bias block abuts it on the right. Its
fourteen HBTs sit in one row in one orientation, Qout's and Qm's four
instances each interleaved about the centre, and the regulator's rows lie
below the servo, with the error amplifier's pair side by side and Csn beside
it. The header fingers sit by the VCC pin. The shared nets (VCC, VCCA,
VBIAS, e2, n1s, PD, GND and the Kelvin ground) are pins on the common edge,
so the top cell adds no wire. Magic extracts no ESD diode, so both blocks
and the top are signed off on the project's own extraction (``make
extraction``, layout/esd_extraction.py): Magic's capacitance extraction of
the circuit without its diodes, with the diodes that the kit's KLayout LVS
deck finds in the layout added on their nets, and the repeated HBTs given
their circuit names. ``signoff run signoff/sorfeed_layout.toml`` of
2026-12-24 ends SIGNOFF PASS, with zero DRC errors, an LVS match of both
blocks and the top, and S21 at 1 GHz of 16.9 dB or more on the whole
extraction. Figure 4 shows the top cell.

.. figure:: img/layout.png

   Figure 4. Top cell sorfeed, amplifier on the left, bias block on the
   right (``make plots``).

The drawn sizes, printed by ``make layout``, are listed below.

=====================  ========================  ===========
Cell                   Size                      Area
=====================  ========================  ===========
sorfeed_amp            421.0 x 145.0 um          61,045 um2
sorfeed_bias           381.2 x 315.0 um          120,094 um2
sorfeed                800.2 x 317.0 um          253,679 um2
=====================  ========================  ===========

The layout script prints the current of each high-current strap and via
a cut and a micrometre beside the kit's limits (process specification,
current density rules) and stops when one is exceeded. The currents are
those of a schematic operating point at fast_hot and 2.625 V, with the
VBIAS source at its fast_cold bleed current. The most heavily used are
listed below.

==============================  =========  ======================================
Strap                           Current    Use of the limit
==============================  =========  ======================================
Rc1 to VCCA, TopVia1            3.67 mA    0.31 mA a cut of 1.4 mA
Rcc to VCCA, TopVia1            11.85 mA   0.30 mA a cut of 1.4 mA
Q2b collector to Rcc, Metal1    11.85 mA   0.53 mA/um of 1 mA/um
Q2b emitter to Re2, Metal2      13.4 mA    0.63 mA/um of 2 mA/um
VBIAS source bars, Via2         1.25 mA    0.31 mA a cut of 0.4 mA
VBIAS source finger, Metal1     0.10 mA    0.10 mA a 0.16 um line of 0.36 mA
Ground trunk of the bias block  2.5 mA     0.83 mA a TopVia1 cut of 1.4 mA
==============================  =========  ======================================

6.1 Servo ground
----------------

The servo forces the voltage across Re2 to the 93 mV across Rref, so every
millivolt between their grounds moves the output-stage current by about
1.1 %. Rref therefore returns on its own wire to a Kelvin pin fed from
Re2's ground terminal, and Qout senses e2, through its 5 kohm, at Re2's
top terminal. The Kelvin bar joins the bias block's ground bar next to the
common edge, because LVS on the kit's deck, which the ESD diodes need,
takes each port as one piece. Re2's own ground stack (71 mohm, 0.95 mV at
13.4 mA) lies outside the comparison. The Kelvin wire and stack (0.48 ohm,
0.16 mV at 0.33 mA) and the e2 sense wire (7.8 ohm, 0.21 mV at 27.5 uA)
lie inside it, as printed by the layout script from the drawn geometry and
the kit's sheet and via resistances, about 0.4 mV in all against a budget
of 1 mV.

6.2 Wire inductance
-------------------

The extraction carries capacitance only, so no bench includes the
inductance of the wiring. The main signal wires, as drawn, are listed
below, with a rough estimate of about 1 nH/mm for a 2 to 4 um wire; none
was simulated. The bench's double bond wire at IN is 0.5 nH.

===============================  =====================  ===========
Wire                             Drawn                  Inductance
===============================  =====================  ===========
IN, pin to Q1 base               44.7 x 2 um M3         about 45 pH
b2, Rf1 to R2a                   313.8 x 2 um M5, M4    about 310 pH
OUT, Q2b collector to pin        100.1 x 4 um TM2       about 90 pH
e2, Q2b emitter to Re2           5.7 x 21.4 um M2       about 1 pH
===============================  =====================  ===========

The b2 wire carries Rf1's feedback current, and 310 pH is 12 ohm at 6 GHz
beside Rf1's 250 ohm.

6.3 Extracted capacitance
-------------------------

On the signal nets of the amplifier block the extraction puts 38 fF on IN,
33 fF on OUT, 39 fF on n1, 50 fF on b2 and 54 fF on e2, besides the
devices (``make extraction`` of 2026-12-24, as reported with the drawing).
circuits/sorfeed_wired.sp carries wire-load estimates of an earlier
drawing (38 fF on IN, 32 fF on OUT, 29 fF on e2) for runs that stay on the
schematic.

7. Carrying the design to npn13G2
=================================

7.1 Breakdown and collector drops
---------------------------------

The published amplifier runs from 5 V with HBTs that stand it. npn13G2 has a
BVCEO of 1.6 V typical and 1.4 V minimum, on a 2.5 V supply. The Darlington
pins n1 at Vbe2a + Vbe2b + Ve2, and the regulator holds VCCA at n1 plus a
drop of 0.22 to 0.40 V (section 1.1), so every collector sits within a
Vbe-referred window instead of following the supply. Q1d, a
diode-connected npn13G2, is Q1's collector drop and holds Vce(Q1) near
Vbe + Ve2 - Ve1 (1.0 V). Rd2a drops 85 mV, so Q2a's collector stays above
n1. Rcc sets OUT 0.40 to 0.46 V above Q2b's Vbe, so Vce(Q2b) is at most
1.26 V at rest and 1.38 V through the 200 uA pulse. Rf1 cannot return to e2
at DC, because IN sits near 0.85 V and e2 near 0.09 V; it runs from b2,
which sits about 0.1 V above IN, so it carries about 0.4 mA into IN, which
RB (900 ohm) takes to a 500 ohm bleed at VBIAS. Taken from b2, the loop
samples Q2b's current through Re2 + 1/g_m, so Rf1 is 250 ohm for the
match. Rf2 (1.5 kohm) is DC-coupled and takes about 0.4 mA of Rc1's
current from n1 to OUT.

7.2 rsil against rppd
---------------------

Low resistors are rsil, because rppd would need a fraction of a square.
Resistors whose ratio sets a current share one material. The choice for
each resistor is given below.

=========  ===========  ========  ==========================================
Resistor   Value at tt  Material  Reason
=========  ===========  ========  ==========================================
Re1        1.7 ohm      rsil      too low for rppd
Re2        7.0 ohm      rsil      its ratio to Rref sets the output current
Rref       277 ohm      rsil      tracks Re2 at 3100 ppm/K
Rc1        80 ohm       rsil      matched to Rx, so Q1's current is a ratio
Rx         3.0 kohm     rsil      the regulator's drop, IREF/2 through it
Rcc        71 ohm       rppd      12 um wide for 13 mA
Rf1        250 ohm      rppd      feedback, 170 ppm/K
Rf2        1.5 kohm     rppd      feedback, 170 ppm/K
R2a        685 ohm      rppd      bias of Q2a
Rd2a       50 ohm       rppd      Q2a's collector drop inside the regulated VCCA
RB         900 ohm      rppd      carries Rf1's DC out of IN
Rsn        40 kohm      rppd      n1 sense, with 5 pF a 200 ns filter
Rs         3 kohm       rppd      keeps Vce of the reference HBT low
Rh         54.7 kohm    rppd      helper current, about 15 uA
Rse, Rsm   5 kohm       rppd      sense emitters, with 2 pF on Qout's side
Rsr        500 ohm      rppd      Qref's emitter, a tenth of Rse
Rsx        1 kohm       rppd      Qx's emitter, at Qref's density
Rt         41.6 kohm    rppd      error amplifier's tail, about 25 uA
Rdn        500 ohm      rppd      VBIAS bleed, sinks Rf1's DC
=========  ===========  ========  ==========================================

7.3 Peaking capacitor
---------------------

In the published design the peaking capacitor corrects a loop that the
slow HBTs leave over-damped. At this fT the closed-loop poles sit far above
the band, and the pulse overshoots by at most 5.9 % on the extraction, so
Cpk only lifts the edge of the slow corners. Re1 is 1.7 ohm, so Cpk must be
large to act at all: 3.0 pF puts the emitter zero near 30 GHz. It is drawn
as one cap_cmim of 45 x 45 um. Its bottom plate (Metal5) is drawn onto the
ground rail and its top plate is wired to e1, as in the netlist, so the
plate's substrate capacitance loads no signal node. On the extraction of
the regulated circuit before Rf2 and Re2 took their present values
(extraction what-if runs on a scratch copy, 2026-12-24), 1.5 and 0.75 pF in
place of 3.0 pF raised the overshoot at slow_hot from 8.9 to 9.2 and 9.4 %
and changed S21 by less than 0.01 dB, so the damping is set by Rf2, Re2
and Rf1 instead (design faults, entry 45).

7.4 Whether the Darlington still pays off
-----------------------------------------

The published design uses the Darlington for its transconductance, which at
fT near 40 GHz is short. npn13G2 has an fT near 400 GHz at 2 mA an emitter,
so a variant with one output transistor was run (``make compare`` of
2026-12-24, compare/sorfeed_amp_single.sp with the bias block and the top
with its wire-load estimates, schematic). It keeps Rf1, Re2, RB, the
protection and the decoupling of the core, and the regulator senses a diode
one Vbe above its n1, so VCCA stays near the main design's. Both are
compared on the same wired schematic below.

===========  =====================  =====================
Corner       Darlington             One output transistor
===========  =====================  =====================
tt           17.9 dB, 26.2 GHz      18.6 dB, 22.4 GHz
slow_cold    18.2 dB, 23.5 GHz      18.9 dB, 20.4 GHz
slow_hot     16.9 dB, 23.3 GHz      16.7 dB, 19.8 GHz
fast_cold    18.8 dB, 29.4 GHz      20.5 dB, 25.6 GHz
fast_hot     17.0 dB, 29.1 GHz      17.9 dB, 24.8 GHz
===========  =====================  =====================

The single stage gains up to 1.8 dB at 1 GHz where n1 drops by one Vbe
and Rc1 gains headroom, and loses 0.2 dB at slow_hot, while the Darlington
keeps 3.1 to 4.3 GHz more bandwidth, because Q2a isolates n1 from the input
capacitance of the 12 mA output device and keeps the second pole of the
global loop high. The Darlington therefore still pays off, in bandwidth at
the slow corners rather than in gain. The pulse bench could not run on the
variant, because its Vce probes follow the HBTs of the main core, so its
overshoot was not compared.

8. Two-pole model
=================

model/sorfeed.va is a two-port in the closed-loop form of the report's
section 3.4, equations (12) to (14): S21 = s21 / D(s),
S11 = Gamma_in N1(s) / D(s) and S22 = Gamma_out N2(s) / D(s), where D, N1
and N2 are each a pair of real or conjugate roots and S12 is zero. Each
port is a 50 ohm source of its outgoing wave, and four internal nodes carry
the response of 1/D(s) to the two incident waves, built from ddt alone. The
model therefore presents its input and output impedance to any source and
load, in AC and in transient. ``make model`` compiles it with OpenVAF into
build/model/sorfeed.osdi, which signoff/sorfeed.toml loads for every bench.
Its parameters are the poles, the low-frequency S21, Rin, Rout and the
zeros of one corner, which the model bench writes into its run folder
(model.card).

8.1 Pole and zero equations
---------------------------

The pole script, python/sorfeed/poles.py, writes the report's equations with
its symbols. As printed they keep only Cpi and leave Rc1 out of the load of
Q1, so the script adds Cmu with its Miller factor, Ccs, the pads and the
wiring, Rc1, and the follower Q2a, and takes every g_m as a terminal value,
so that it carries the emitter resistance re. The output stage is split at
the local loop: the node n1 with Rf2 returned to ground, and the path
through the Darlington to OUT, which equation (11) closes with the local
loop gain. The global loop then closes the input pole and the local pair.

The report takes the global loop from the emitter of Q2b. In sorfeed Rf1
is DC-coupled from b2, the base of Q2b, which the follower Q2a drives.
Within the band b2 sits (Re2 + 1/g_m2b) i_c above ground for Q2b's
collector current i_c, because v_be2b = i_c / g_m2b, and it holds that
voltage whatever Rf1 draws. Rf1 therefore loads IN by itself, a
virtual-ground input takes back (Re2 + 1/g_m2b) / Rf1 of i_c, and Rf1 loads
b2 against the follower's 1/g_m2a, which divides G_m2 by
k_b2 = Rf1 / (Rf1 + 1/g_m2a). The equations are listed below, with
R_L' = Rcc // RL.

.. list-table::
   :header-rows: 1
   :widths: 14 62 24

   * - Quantity
     - Expression
     - Report
   * - G_m1, G_m2
     - g_m / (1 + g_m R_e), with g_meff of the Darlington for Q2, and G_m2
       times k_b2
     - section 3.1, (17)
   * - R_in2, R_K1
     - (Rf2 + R_L') / (1 + G_m2 R_L'), and Rc1 // R_in2 as the load of Q1
     - (3), (6)
   * - A_I, beta_I
     - R_i G_m1 R_K1 G_m2 with R_i = Rf1 // RB // r_in1, and
       (Re2 + 1/g_m2b) / Rf1
     - (3)
   * - R_in, T
     - R_i / (1 + A_I beta_I), and A_I beta_I / (1 + (1 + A_I beta_I) R_in / Rs)
     - (6), (5)
   * - A_V, S21(0)
     - [G_m1 R_K1 (G_m2 - 1/Rf2) - (1 - k_b2) / (Re2 + 1/g_m2b)](Rf2 // R_L'),
       where the second term is the current that Rf1 carries forward into
       b2, and 2 R_in / (R_in + Rs) A_V
     - (1), (2), (12)
   * - R_out
     - ((Rf2 + R_K) / (1 + G_m2 R_K)) // Rcc, with R_K = Rc1 // R_K2 and
       Re2 + 1/g_m2b in place of Re2 in R_K2
     - (7), (8)
   * - omega_p1
     - 1 / [C_pi1 / (1 + g_m1 Re1) (R_1 + r_b1) + (C_in + C_mu1 (1 + G_m1 (R_K1 + 1/g_m1))) R_1],
       R_1 = Rs // R_i, where 1/g_m1 is the drop of Q1d
     - (9)
   * - omega_a
     - (1/Rc1 + 1/Rf2) / (C_n1 + 2 C_cs1 + C_mu1 + C_mu2a), n1 with its wiring
     - (10)
   * - omega_b2, omega_q
     - 1/tau_b2 and 1/(tau_b2 + tau_out): the base node of Q2b driven by
       1/g_m2a, and OUT at R_L' // Rf2 with C_out, C_cs2 and C_mu2. Rf1 is
       left out of tau_b2. Halving it moved the -3 dB frequency of
       v(b2)/v(n1) in the open-loop run (slow_cold, schematic) from 43.0 to
       44.9 GHz, where 1/g_m2a // Rf1 would raise omega_b2 from 55 to
       64 GHz.
     - (10)
   * - T_2, P_L1, P_L2
     - local loop gain (1/R_in2 - 1/Rf2) / (1/Rc1 + 1/Rf2), and its closed
       poles from omega_a and omega_q
     - (11)
   * - omega_k
     - 1 / (Re1 Cpk), where Cpk lifts G_m1 by 1 + g_m1 Re1
     - section 4
   * - D(s)
     - (1 + s/omega_b2)(1 + s/omega_p1)(1 - s/P_L1)(1 - s/P_L2)(1 + s/((1 + g_m1 Re1) omega_k))
       + T (1 + s/omega_q)(1 + s/omega_k)
     - (11)
   * - zeros
     - roots of D with -Rs for S11 and with -RL for S22
     - (13), (14)

The global loop returns from b2, which carries its own pole but not that
of OUT, so its loop gain carries (1 + s/omega_q)/(1 + s/omega_b2) where
the forward path carries the whole local pair, and S21 keeps the zeros at
omega_b2 and omega_k. With one local pole, no Cpk and omega_b2 equal to
omega_q, D(s) is equation (11) again. D has five roots, of which two real
ones lie close to the zeros at omega_b2 and omega_k and nearly cancel with
them. The two-pole form keeps the pair of roots that, moved radially to
the -3 dB frequency of the whole response, follows that response best in
dB up to twice that frequency. At every corner this is D's complex pair.
Of each set of zeros it keeps the real or conjugate pair that best follows
the full order from 0.1 to 10 GHz.

8.2 Inputs at each corner
-------------------------

The model bench (benches/model.py, a command bench that lists both blocks)
takes every input from the extracted netlists and the corner's models.

* The operating point of the amplifier comes from the sparam bench's own
  circuit with its ports replaced by 50 ohm resistors.
* A lone copy of Q1, Q2a and Q2b is biased at its terminal voltages, and
  its Y-parameters give g_m and g_pi at 1 GHz, above the thermal corner,
  and C_pi, C_mu, C_cs and r_b at 10 GHz.
* Each resistor of the equations and Cpk is simulated alone, with the
  netlist's own parameters.
* The node capacitances are the sums of the extraction's capacitors on IN,
  on n1 with the collector of Q1, on b2 and on OUT, plus the 30 fF pads on
  IN and OUT. The ESD diodes on IN, and Cn1 and the n1 clamp on n1, are
  each simulated alone at their operating point and added to their node.

The inputs of each corner are kept in amplifier.json in the run folder. The
bench then simulates the compiled model and the transistors with the sparam
bench's own sweep and ports, and runs the open-loop circuit of the
transistors. There Rf1's end at b2 moves to a node that an ideal 1 H bench
inductor ties to b2 and an ideal 1 F bench capacitor grounds, and a copy of
Rf1 runs from b2 to that node. Rf1 thus keeps its DC, while for AC it loads
IN and b2 to ground as the loop does. The bench refuses the run when any
bias node of the open loop lies more than 0.1 mV from the closed loop's.

8.3 Poles against the transistors
---------------------------------

The table below gives the model bench within ``signoff run
signoff/sorfeed.toml`` of 2026-12-24, on the extraction. The model's error
is at most 12.9 % (fast_cold), within the 15 % row but above the model's own
7 % target at every corner, which stays open. Without the extracted
capacitances, that is with the pads alone, the same equations predict 29 to
34 % more bandwidth than the transistors give, which is why the model reads
the wiring from the netlist. Figure 5 shows the model against the
transistors.

===========  ===========  ========  ======  ==============  ===========  ===========  =============
Corner       Transistors  Model     Error   Model, no wire  Open loop,   Open loop,   Model poles,
             (GHz)        (GHz)                             transistors  model        f0 and Q
===========  ===========  ========  ======  ==============  ===========  ===========  =============
tt           22.97        20.52     10.7 %  29.7            12.98        12.02        18.6, 0.79
slow_cold    20.76        18.39     11.4 %  26.2            12.36        11.25        17.2, 0.76
slow_hot     19.57        17.77     9.2 %   26.5            10.86        10.29        15.8, 0.81
fast_cold    27.00        23.53     12.9 %  33.1            15.82        14.04        22.1, 0.76
fast_hot     25.18        22.58     10.3 %  33.4            13.91        12.90        20.1, 0.81
===========  ===========  ========  ======  ==============  ===========  ===========  =============

The open-loop bandwidths, in GHz, agree within 11 % at every corner. The
model's open-loop poles are listed below beside a three-pole fit of the
open-loop AC run from 1 to 25 GHz. The fit and the model split the same
roll-off differently, into a low real pole and a pair against a real pole
near 20 GHz and a low-Q pair, because Cpk's doublet sits in the same band
and a three-pole fit of it is not unique.

===========  ===========  =============  ===========  =============  ===========
Corner       Input pole   Local pair,    Fit, real    Fit, pair,     Fit error
             (GHz)        f0 (GHz), Q    pole (GHz)   f0 (GHz), Q
===========  ===========  =============  ===========  =============  ===========
tt           19.4         25.0, 0.51     12.2         24.2, 0.80     8.1 %
slow_cold    18.7         23.6, 0.50     11.1         23.0, 0.82     6.5 %
slow_hot     17.6         19.6, 0.52     9.2          21.0, 0.87     7.7 %
fast_cold    21.4         32.4, 0.50     17.4         28.0, 0.70     12.2 %
fast_hot     20.4         26.6, 0.51     13.6         25.6, 0.77     9.2 %
===========  ===========  =============  ===========  =============  ===========

The model's two-pole form peaks by at most 0.25 dB (slow_hot) against its
own 1 dB row, while the transistors' S21 never rises above its 1 GHz value,
because the zeros at omega_b2 and omega_k that flatten the full response
are folded into the pair. The planted fault fault_model writes Rf1 4 um wide
instead of 2 um, which halves it. The layout script draws the wider strip,
the build compiles the model, and the model_peaking row catches it: on the
extraction of the patched layout the model peaks by 0.74 to 1.16 dB, above
1 dB at tt, slow_hot and fast_hot (``signoff sim signoff/sorfeed.toml
model`` on a scratch copy, 2026-12-24). A shifted decimal point in Rf2,
tried in its place, left the layout's Rf2 strap open.

.. figure:: img/model.png

   Figure 5. S21 and S11 of the model (dashed) against the extracted
   transistors (solid) at the five corners.

8.4 S11 and S22
---------------

The predicted return losses are compared below with the transistors at 1
and 6 GHz, in dB, from the same run. Where both lie below -20 dB they
differ by up to 14 dB, which is a few hundredths in reflection. At 6 GHz
they agree within 2.2 dB, except S22 at fast_hot (-15.1 against -19.2 dB).
Below 1 GHz the model holds neither the servo, the regulator nor the HBTs'
thermal response, so it does not follow the transistors' return loss there
(figure 5).

===========  =============  =============  =============  =============
Corner       S11, 1 GHz     S11, 6 GHz     S22, 1 GHz     S22, 6 GHz
             model / sim    model / sim    model / sim    model / sim
===========  =============  =============  =============  =============
tt           -30.8 / -21.8  -22.4 / -20.3  -21.5 / -21.7  -16.1 / -17.0
slow_cold    -21.8 / -18.2  -18.1 / -16.7  -18.0 / -19.5  -14.6 / -14.9
slow_hot     -29.4 / -22.6  -20.7 / -19.9  -17.7 / -18.6  -14.6 / -14.7
fast_cold    -34.0 / -20.4  -21.7 / -19.8  -28.9 / -21.2  -20.0 / -19.7
fast_hot     -36.6 / -23.5  -24.8 / -23.0  -28.7 / -25.4  -15.1 / -19.2
===========  =============  =============  =============  =============

9. Crossings
============

``make crossings`` runs the sparam, pulse and op benches at the crossings
outside the five sign-off corners (passives against transistors, and each
process at its other supply end), on the extraction. doc/crossings.rst
records every figure, from its run of 2026-12-24 on the extraction. Every
locked row holds there, with little margin: S21 at 1 GHz falls to 15.03 dB
at ss_bcs_hot against the 15 dB row, the worst overshoot is 9.3 %
(ff_wcs_hot) against 10 %, and the worst rise is 28.3 ps (ss_bcs_cold).
The peaking of Vout/Ipd reaches 2.78 dB at fast_hot_low, over its own 1 dB
row, and is listed in signoff/pending.

10. Testbenches
===============

Each testbench is a plain ngspice deck in benches/, or a command bench
that writes its own decks from the configuration's netlist, run by the
sign-off configuration at every corner. The netlist that each one
simulates is given below.

=========  ==============================================================  ==========
Bench      Content                                                         Netlist
=========  ==============================================================  ==========
sparam     .sp from 10 MHz to 56 GHz, 50 ohm ports with DC blocks          extracted
pulse      photodiode pulse, its 50 ns tail with the Vce of every HBT,     extracted
           and Vout/Ipd from 100 kHz
overload   2 mA pulse watched 300 ns, a 20 uA echo, and peak against       extracted
           amplitude for the compression point
op         three copies (dark, 20 uA photocurrent, IREF open), then PD     extracted
noise      .noise at 2 GHz, noisy and silent 50 ohm source                 extracted
loop       double injection at a cut in each of the five loops             extracted
startup    1 us supply ramp and a PD cycle with 200 ns edges               extracted
step       IREF steps, a 50 mV VCC step and 1 mA drawn from VCCA           extracted
supply     VCC to OUT with the photodiode and with a 50 ohm source at IN   extracted
package    sparam and photodiode pulse with bond wires in VCC and GND,     extracted
           the net gnd renamed so that the chip's ground moves
model      lone-device runs, pole script, the model and the transistors    extracted
           with the sparam sweep, and the open-loop AC run
=========  ==============================================================  ==========

ngspice takes a node named gnd as the global ground, also as a
subcircuit's pin, so the package bench renames the net in its copy of the
netlist and fails unless the GND lead returns the supply current. The
Darlington comparison (``make compare``) stays on the schematic and lists
circuits/sorfeed_wired.sp as the cell sorfeed. ``make benches CORNER=tt``
runs every bench at one corner, prints every figure and miss, and fails
only where a simulation could not run.

11. Limitations
===============

The extraction carries capacitance only, so the resistance of the wiring,
the servo ground budget of section 6.1 and the wire inductance of section
6.2 are hand estimates. Vbc of Q1d, the peak Vce through start-up, the
Vout/Ipd peaking, mu with OUT's load on board ground and the model's own
7 % target miss their rows (sections 3 to 5 and 8). Q2b reaches 1.63 to
1.66 V through the 2 mA pulse, above the 1.4 V minimum BVCEO, with no row.
The two-pole model is a small-signal form above 1 GHz. It holds no servo,
no regulator, no photodiode or bond wire, and no reverse transmission (S12
is zero), so it gives neither mu nor the low-frequency match. signoff/pending
lists every open item.
