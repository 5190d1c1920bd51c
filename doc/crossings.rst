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

The run of 2026-12-23 (``make crossings``) on the project's own extraction
of the drawn blocks, with the DC-coupled loop and the ESD diodes, gave the
small-signal and pulse figures below. Every locked row holds at every
crossing, with the rise at 35.0 ps or less.

==============  =======  =======  ========  ========  ====  =======  =========  =======  =====
Crossing        S21      BW       S11 max   S22 max   mu    Rise     Overshoot  Peaking  Tail
==============  =======  =======  ========  ========  ====  =======  =========  =======  =====
ss_bcs_cold     18.2 dB  21.5 GHz -12.4 dB  -17.1 dB  1.50  34.2 ps  0.3 %      1.29 dB  0.33 %
ss_bcs_hot      16.6 dB  20.4 GHz -12.6 dB  -15.5 dB  1.56  35.0 ps  0.4 %      1.29 dB  0.24 %
ff_wcs_cold     23.5 dB  24.8 GHz -18.1 dB  -13.6 dB  1.32  25.5 ps  0.5 %      2.26 dB  0.29 %
ff_wcs_hot      21.0 dB  23.4 GHz -16.8 dB  -12.3 dB  1.39  26.9 ps  0.5 %      2.48 dB  0.19 %
fast_hot_low    19.6 dB  25.2 GHz -16.2 dB  -16.0 dB  1.42  26.8 ps  0.5 %      2.91 dB  0.27 %
slow_cold_high  20.3 dB  20.1 GHz -13.3 dB  -13.1 dB  1.46  32.5 ps  0.3 %      0.68 dB  0.23 %
==============  =======  =======  ========  ========  ====  =======  =========  =======  =====

Two own rows miss there, as at the sign-off corners. The peaking of
Vout/Ipd reaches 2.91 dB at fast_hot_low and exceeds 1 dB at every
crossing but slow_cold_high, because of the ESD diodes on IN
(doc/failures.rst, entry 36). Vbc is missed as at the sign-off corners.
Both are listed in signoff/pending. The flatness stays at or below 0.03 dB.
The operating point of the same run is given below.

==============  =======  =======  =======  ==========  ========  ======  ==============  ==============
Crossing        Supply   Vce max  Vbc max  Ie max      Q2b       Power   Ie, IREF open   Vce, IREF open
==============  =======  =======  =======  ==========  ========  ======  ==============  ==============
ss_bcs_cold     2.375 V  1.23 V   +0.55 V  1.46 mA     11.69 mA  47.9    2.34 mA         1.34 V
ss_bcs_hot      2.375 V  1.18 V   +0.34 V  1.45 mA     11.63 mA  51.8    2.22 mA         1.34 V
ff_wcs_cold     2.625 V  1.16 V   +0.42 V  1.52 mA     12.17 mA  59.9    2.53 mA         1.49 V
ff_wcs_hot      2.625 V  1.11 V   +0.21 V  1.80 mA     11.97 mA  62.6    2.28 mA         1.48 V
fast_hot_low    2.375 V  1.16 V   +0.29 V  1.55 mA     11.72 mA  54.6    2.44 mA         1.34 V
slow_cold_high  2.625 V  1.18 V   +0.45 V  1.50 mA     12.02 mA  57.4    2.41 mA         1.48 V
==============  =======  =======  =======  ==========  ========  ======  ==============  ==============

The figures are at each crossing's own supply. At the other end Vbc
reaches +0.59 V (slow_cold_high at 2.375 V). Power is in mW.

3. Schematic before the layout
==============================

The same command was run on 2026-12-23 on the schematic with its first
wire-load estimates, before the blocks were drawn (Cf1 in five plates, Cf2
in three, Rf1 at 191 ohm, no sink filter). The rise stayed at 29.5 ps or
less, but the overshoot reached 6.7 % and the peaking 4.15 dB at
ff_wcs_hot, which led to the larger Rf1 of the drawn design. The figures
are listed below.

==============  =======  =======  ========  ========  ====  =======  =========  =======
Crossing        S21      BW       S11 max   S22 max   mu    Rise     Overshoot  Peaking
==============  =======  =======  ========  ========  ====  =======  =========  =======
ss_bcs_cold     19.9 dB  28.3 GHz -14.7 dB  -21.3 dB  1.55  29.5 ps  0.6 %      0.53 dB
ss_bcs_hot      17.9 dB  27.4 GHz -16.9 dB  -18.8 dB  1.63  27.0 ps  0.5 %      0.80 dB
ff_wcs_cold     23.9 dB  36.2 GHz -19.4 dB  -15.9 dB  1.29  22.4 ps  4.4 %      4.10 dB
ff_wcs_hot      21.2 dB  35.1 GHz -19.4 dB  -14.0 dB  1.34  21.9 ps  6.7 %      4.15 dB
fast_hot_low    20.3 dB  36.2 GHz -20.6 dB  -19.1 dB  1.42  23.0 ps  2.8 %      3.54 dB
slow_cold_high  21.4 dB  27.3 GHz -16.9 dB  -15.8 dB  1.48  26.9 ps  0.4 %      0.65 dB
==============  =======  =======  ========  ========  ====  =======  =========  =======
