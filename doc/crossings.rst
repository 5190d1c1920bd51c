=================
sorfeed crossings
=================

1. Corners
==========

The five sign-off corners move process, passives, supply and temperature
together. The crossings below pair them otherwise and are run outside CI by
``make crossings``, from crossings/crossings.toml, with the sparam, pulse
and op benches (the shortest bench of each block). The op bench runs at
both supply ends at each crossing.

==============  =======  ===========  ==========  =========  ===========
Crossing        Process  Passives     HBT         Supply     Temperature
==============  =======  ===========  ==========  =========  ===========
ss_bcs_cold     ss       bcs          wcs         2.375 V    -20 C
ss_bcs_hot      ss       bcs          wcs         2.375 V    85 C
ff_wcs_cold     ff       wcs          bcs         2.625 V    -20 C
ff_wcs_hot      ff       wcs          bcs         2.625 V    85 C
fast_hot_low    ff       bcs          bcs         2.375 V    85 C
slow_cold_high  ss       wcs          wcs         2.625 V    -20 C
==============  =======  ===========  ==========  =========  ===========

2. Extracted layout
===================

The sparam, pulse and op benches of crossings/crossings.toml were run on
2026-12-24 at the six crossings in one command (``signoff sim
crossings/crossings.toml sparam pulse op`` with the six crossings as
``--corner``, the benches of ``make crossings`` in parallel), on the
project's own extraction of the drawn blocks with the regulated supply.
Every locked row holds at every crossing. S21 at 1 GHz falls to 15.03 dB at
ss_bcs_hot, where the slow HBTs meet the low-resistance passives at 85 C,
with almost nothing left over the 15 dB row, and the overshoot reaches
9.3 % at ff_wcs_hot against 10 %.

==============  =======  ========  ========  ========  ====  =======  =========  =======  ======
Crossing        S21      BW        S11 max   S22 max   mu    Rise     Overshoot  Peaking  Tail
==============  =======  ========  ========  ========  ====  =======  =========  =======  ======
ss_bcs_cold     16.1 dB  21.8 GHz  -13.0 dB  -14.1 dB  1.50  28.3 ps  1.2 %      1.84 dB  0.29 %
ss_bcs_hot      15.0 dB  20.7 GHz  -14.5 dB  -17.2 dB  1.57  26.9 ps  2.3 %      1.84 dB  0.24 %
ff_wcs_cold     20.6 dB  25.5 GHz  -14.2 dB  -14.7 dB  1.34  23.7 ps  5.8 %      2.45 dB  0.22 %
ff_wcs_hot      18.8 dB  23.6 GHz  -16.3 dB  -15.3 dB  1.42  23.4 ps  9.3 %      2.58 dB  0.31 %
fast_hot_low    17.1 dB  25.2 GHz  -15.5 dB  -15.1 dB  1.45  23.7 ps  5.8 %      2.78 dB  0.27 %
slow_cold_high  18.2 dB  20.6 GHz  -12.5 dB  -14.9 dB  1.48  27.6 ps  2.3 %      1.36 dB  0.19 %
==============  =======  ========  ========  ========  ====  =======  =========  =======  ======

Two own rows miss there, as at the sign-off corners. The peaking of
Vout/Ipd reaches 2.78 dB at fast_hot_low and exceeds 1 dB at every
crossing, because of the ESD diodes on IN (doc/failures.rst, entry 36).
Vbc is 0 V at every crossing, set by the diode Q1d. Both are listed in
signoff/pending. The group-delay variation, a stretch row, reaches 19.4 ps
at ff_wcs_cold. The operating point of the same run is given below.

==============  =======  =======  ==========  ========  ========  ======  ==============  ===========
Crossing        Vce max  Vbc max  Ie max      Q2b       Q1        Power   Vce, IREF open  OUT - Vbe
==============  =======  =======  ==========  ========  ========  ======  ==============  ===========
ss_bcs_cold     1.33 V   0 V      0.98 mA     11.76 mA  3.22 mA   43.4    0.06 V          0.48 V
ss_bcs_hot      1.24 V   0 V      0.98 mA     11.81 mA  3.31 mA   42.5    0.07 V          0.49 V
ff_wcs_cold     1.17 V   0 V      1.00 mA     11.97 mA  3.29 mA   46.8    0.06 V          0.37 V
ff_wcs_hot      1.11 V   0 V      1.00 mA     11.92 mA  3.40 mA   45.7    0.42 V          0.42 V
fast_hot_low    1.17 V   0 V      0.99 mA     11.85 mA  3.33 mA   42.4    0.30 V          0.46 V
slow_cold_high  1.23 V   0 V      0.99 mA     11.90 mA  3.28 mA   46.8    0.05 V          0.40 V
==============  =======  =======  ==========  ========  ========  ======  ==============  ===========

The figures are at each crossing's own supply; the other supply end moves
none of them by more than 2 %, and with the regulator the amplifier's
current does not follow the supply, so power changes only with it. The
largest Vce through the 200 uA pulse at 2.625 V is 1.42 V (ss_bcs_cold).
Power is in mW. With the IREF pin open the amplifier is off, and every
emitter carries no current.

3. Schematic before the layout
==============================

The same command was run on 2026-12-23 on the schematic with its first
wire-load estimates, before the blocks were drawn (Cf1 in five plates, Cf2
in three, Rf1 at 191 ohm, no sink filter). The rise stayed at 29.5 ps or
less, but the overshoot reached 6.7 % and the peaking 4.15 dB at
ff_wcs_hot, which led to the larger Rf1 of the drawn design. The figures
are listed below.

==============  =======  ========  ========  ========  ====  =======  =========  =======
Crossing        S21      BW        S11 max   S22 max   mu    Rise     Overshoot  Peaking
==============  =======  ========  ========  ========  ====  =======  =========  =======
ss_bcs_cold     19.9 dB  28.3 GHz  -14.7 dB  -21.3 dB  1.55  29.5 ps  0.6 %      0.53 dB
ss_bcs_hot      17.9 dB  27.4 GHz  -16.9 dB  -18.8 dB  1.63  27.0 ps  0.5 %      0.80 dB
ff_wcs_cold     23.9 dB  36.2 GHz  -19.4 dB  -15.9 dB  1.29  22.4 ps  4.4 %      4.10 dB
ff_wcs_hot      21.2 dB  35.1 GHz  -19.4 dB  -14.0 dB  1.34  21.9 ps  6.7 %      4.15 dB
fast_hot_low    20.3 dB  36.2 GHz  -20.6 dB  -19.1 dB  1.42  23.0 ps  2.8 %      3.54 dB
slow_cold_high  21.4 dB  27.3 GHz  -16.9 dB  -15.8 dB  1.48  26.9 ps  0.4 %      0.65 dB
==============  =======  ========  ========  ========  ====  =======  =========  =======
