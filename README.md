# sorfeed

sorfeed is a 50 ohm matched wideband post-amplifier in IHP SG13G2. It sits
between the photodiode pin and the timing discriminator of a pulsed LIDAR
receiver and gives at least 15 dB of gain over 10 GHz. The circuit is a
Kukielka dual-feedback amplifier: a degenerated common-emitter input stage
drives a resistive-Darlington output stage with local shunt feedback (Rf2)
and series feedback (Re2), and a global shunt-series loop through Rf1 and Re2
sets the input match. A servo in the bias block holds the output-stage
current at IREF x Rref / Re2 over every corner.

## 1. Block diagram

The top level holds two blocks. Names in capitals are ports.

```
 VCC --[PD header]-- VCCA --+-------------+--------------+
                            |             |              |
                           Rc1          Rd2a            Rcc
                            |             |              |
                 n1 --------+------- Q2a(b,c)           OUT
                  |  \                Q2a(e) = b2 --R2a-- e2
                 Q1d  +----Rf2-----------------------+   |
                  |                   Q2b(b) = b2        |
   IN --+---- Q1(b) Q1(c)             Q2b(c) = OUT ------+
        |     Q1(e) = e1              Q2b(e) = e2 --Re2-- GND
        |     Re1 || Cpk
        +--Rf1--Cf1-- e2              (global shunt-series loop)
        +--RB------ VBIAS <-- servo (senses e2 against IREF x Rref) <-- IREF, PD
```

| File | Block |
|------|-------|
| circuits/sorfeed_amp.sp | amplifier core: Q1, Q1d, Q2a, Q2b, Re1, Cpk, Re2, R2a, Rf1, Cf1, Rf2, Rc1, Rcc, Rd2a |
| circuits/sorfeed_bias.sp | servo, beta-compensated mirror, VBIAS drive and bleed, RB, PD header and clamps |
| circuits/sorfeed.sp | top level with the wire-load estimates |

## 2. Results

The table below gives the figures of the last `signoff run signoff/sorfeed.toml`
(2026-12-23). Every figure comes from the schematic with wire-load estimates
and 30 fF pad estimates, because no layout exists yet. The corners are tt,
slow_cold, slow_hot, fast_cold and fast_hot.

| Figure | Specification | tt | Worst corner |
|--------|---------------|----|--------------|
| S21 at 1 GHz | at least 15 dB | 20.0 dB | 16.5 dB, slow_hot |
| -3 dB bandwidth | at least 10 GHz | 31.2 GHz | 25.1 GHz, slow_hot |
| S11, 0.1 to 6 GHz | at most -10 dB | -16.3 dB | -10.2 dB, slow_cold |
| S22, 0.1 to 6 GHz | at most -10 dB | -15.3 dB | -12.8 dB, slow_hot |
| mu, 10 MHz to 50 GHz | above 1 | 1.47 | 1.40, fast_cold |
| Pulse overshoot | at most 10 % | 0.4 % | 1.7 %, fast_hot |
| Pulse rise time, 10 to 90 % | at most 50 ps | 26.7 ps | 42.9 ps, slow_cold |
| Vce of every HBT at 2.625 V | at most 1.5 V | 1.14 V | 1.31 V, fast_cold |
| Supply power | at most 80 mW | 49.6 mW | |
| Loop phase margin | at least 45 deg | 74 deg | 66.5 deg, fast_hot |
| Group-delay variation, 0.5 to 8 GHz (stretch) | at most 15 ps | 6.1 ps | 7.4 ps, slow_cold |
| Noise figure at 2 GHz (stretch) | at most 6 dB | 4.2 dB | 5.4 dB, slow_cold |

In 20 fixed-seed mismatch samples at tt, S21 at 1 GHz lies between 19.3 and
20.6 dB and the supply power between 47.5 and 50.7 mW. The output-stage
current spreads from 10.84 to 12.62 mA, and one sample misses its own
11 mA row. The rows still
missed, and the parts not built yet, are listed in signoff/pending. The
datasheet is doc/datasheet.rst.

## 3. Set-up

The machine must carry ngspice, the IHP SG13G2 kit under $PDK_ROOT and the
`signoff` command. Install the Python package, then run the main benches at
one corner or the whole test suite:

```
make install
make benches CORNER=tt
make test
```

`make test` runs pytest and then `signoff run` on every configuration in
signoff/. It is the command that CI runs (.ci/run).

## 4. Sign-off

The project needs `signoff`, the sign-off tool installed on the machine
(`signoff help` describes it). It runs the benches at every corner and
mismatch sample and holds each figure to the locked limits in
signoff/sorfeed.limits.toml. Only a last line of SIGNOFF PASS means the
design is signed off. SIGNOFF OPEN means that every failing item stands in
signoff/pending, which CI prints.
