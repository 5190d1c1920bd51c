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

The run of 2026-12-23 (``make crossings``) on the extraction of the drawn
blocks gave the small-signal and pulse figures below. Every locked row
holds at every crossing, with the rise at 37.8 ps or less.

==============  =======  =======  ========  ========  ====  =======  =========  =======
Crossing        S21      BW       S11 max   S22 max   mu    Rise     Overshoot  Peaking
==============  =======  =======  ========  ========  ====  =======  =========  =======
ss_bcs_cold     20.4 dB  21.5 GHz -11.6 dB  -16.7 dB  1.23  37.8 ps  0.9 %      0.00 dB
ss_bcs_hot      18.5 dB  21.3 GHz -12.8 dB  -15.3 dB  1.25  32.5 ps  0.9 %      0.00 dB
ff_wcs_cold     24.5 dB  26.0 GHz -21.6 dB  -13.8 dB  1.11  25.6 ps  1.3 %      0.71 dB
ff_wcs_hot      21.9 dB  26.5 GHz -23.6 dB  -12.4 dB  1.12  24.7 ps  3.9 %      1.12 dB
fast_hot_low    20.9 dB  27.1 GHz -17.5 dB  -15.6 dB  1.17  26.3 ps  0.8 %      0.31 dB
slow_cold_high  22.0 dB  20.5 GHz -13.0 dB  -13.6 dB  1.20  32.3 ps  0.7 %      0.00 dB
==============  =======  =======  ========  ========  ====  =======  =========  =======

Two own rows miss there. The peaking of Vout/Ipd reaches 1.12 dB at
ff_wcs_hot against its 1 dB row, where the fast HBTs meet the high-side
passives. A larger Rf1 would close it, at the cost of S11 at
slow_cold, which has 1.2 dB of margin left (doc/failures.rst, entry 23).
It is listed in signoff/pending. Vbc is missed as at the sign-off corners.
The operating point of the same run is given below.

==============  =======  =======  =======  ==========  ========  ======  ==============  ==============
Crossing        Supply   Vce max  Vbc max  Ie max      Q2b       Power   Ie, IREF open   Vce, IREF open
==============  =======  =======  =======  ==========  ========  ======  ==============  ==============
ss_bcs_cold     2.375 V  1.12 V   +0.45 V  1.47 mA     11.77 mA  47.3    2.58 mA         1.47 V
ss_bcs_cold     2.625 V  1.36 V   +0.31 V  1.55 mA     11.81 mA  61.7    2.90 mA         1.48 V
ss_bcs_hot      2.375 V  1.06 V   +0.29 V  1.49 mA     11.91 mA  51.4    2.48 mA         1.36 V
ss_bcs_hot      2.625 V  1.30 V   +0.28 V  1.84 mA     11.95 mA  66.2    2.78 mA         1.48 V
ff_wcs_cold     2.375 V  0.99 V   +0.44 V  1.51 mA     12.06 mA  46.1    2.28 mA         1.43 V
ff_wcs_cold     2.625 V  1.07 V   +0.29 V  1.51 mA     12.09 mA  58.8    2.48 mA         1.49 V
ff_wcs_hot      2.375 V  0.92 V   +0.22 V  1.52 mA     12.17 mA  49.4    2.14 mA         1.34 V
ff_wcs_hot      2.625 V  1.03 V   +0.19 V  1.62 mA     12.19 mA  62.4    2.05 mA         1.48 V
fast_hot_low    2.375 V  1.06 V   +0.19 V  1.50 mA     11.97 mA  53.9    2.57 mA         1.34 V
fast_hot_low    2.625 V  1.30 V   +0.18 V  2.02 mA     12.00 mA  68.9    2.68 mA         1.48 V
slow_cold_high  2.375 V  1.04 V   +0.47 V  1.50 mA     12.01 mA  44.2    2.19 mA         1.46 V
slow_cold_high  2.625 V  1.07 V   +0.33 V  1.50 mA     12.04 mA  56.7    2.44 mA         1.48 V
==============  =======  =======  =======  ==========  ========  ======  ==============  ==============

Power is in mW.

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
