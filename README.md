# sorfeed

sorfeed is a 50 ohm matched wideband post-amplifier in IHP SG13G2. It sits
between the photodiode pin and the timing discriminator of a pulsed LIDAR
receiver and gives at least 15 dB of gain over 10 GHz. The circuit is a
Kukielka dual-feedback amplifier: a degenerated common-emitter input stage
drives a resistive-Darlington output stage with local shunt feedback (Rf2)
and series feedback (Re2), and a global shunt-series loop through Rf1 and Re2,
DC-coupled from the base of Q2b, sets the input match. A servo in the bias
block holds the output-stage current at IREF x Rref / Re2 over every
corner. The PD header is the pass device of a supply regulator that holds
VCCA at n1 plus IREF/2 x Rx, so Q1 runs at a fixed current, OUT sits at a
fixed level and VCC ripple is kept off OUT; 20 pF on VCCA is its load.
Both blocks are drawn by one klayout.db script and signed off on their
extraction.

## 1. Block diagram

The top level holds two blocks that abut on a common edge. Names in
capitals are ports.

```
 VCC --[header]-- VCCA --+------------+-----------------+-----+
         ^ hg            |            |                 |     = 20 pF
         |              Rc1         Rd2a               Rcc    |
  error amp, holds       |            |                 |    GND
  VCCA - n1 at IREF/2    n1 ------- Q2a(b,c)           OUT
  x Rx <-- n1s (Rsn)     |  \        Q2a(e) = b2 --R2a-- e2
                        Q1d  +--Rf2-------------------+   |
                         |           Q2b(b) = b2      |   |
   IN --+----------- Q1(b) Q1(c)     Q2b(c) = OUT ----+---+
        |            Q1(e) = e1      Q2b(e) = e2 --Re2-- GND
        |            Re1 || Cpk
        +--Rf1-- b2                   (global shunt-series loop, DC-coupled)
        +--RB-- VBIAS <-- servo (senses e2 against IREF x Rref) <-- IREF, PD
        +--ESD diodes to VCC and GND (also on IREF and PD)
```

The files of the design are listed below.

| File | Content |
|------|---------|
| circuits/sorfeed_amp.sp | amplifier core: Q1, Q1d, Q2a, Q2b, Re1, Cpk, Re2, R2a, Rf1, Rf2, Rc1, Cn1, Rcc, Rd2a, RB, the n1 clamp and IN's ESD diodes |
| circuits/sorfeed_bias.sp | servo, beta-compensated mirror, VBIAS drive and bleed, PD header and clamps, ESD diodes of IREF and PD |
| circuits/sorfeed.sp | top level, the two blocks alone |
| circuits/sorfeed_wired.sp | the top with wire-load estimates, for runs that stay on the schematic |
| layout/sorfeed_layout.py | layout script of both blocks and the top cell (`make layout`) |
| layout/esd_extraction.py | own extraction of the cells that hold ESD diodes, which Magic leaves out (`make extraction`) |
| model/sorfeed.va | two-pole Verilog-A model of the amplifier (`make model`) |
| python/sorfeed/poles.py | the report's pole and zero equations, which give the model its parameters |

## 2. Results

The table below gives the figures of `signoff run signoff/sorfeed.toml` of
2026-12-24. Every figure comes from the capacitance-only extraction of the
drawn blocks with 30 fF pad estimates. The corners are tt, slow_cold,
slow_hot, fast_cold and fast_hot.

| Figure | Specification | tt | Worst corner |
|--------|---------------|----|--------------|
| S21 at 1 GHz | at least 15 dB | 17.9 dB | 16.9 dB, slow_hot |
| -3 dB bandwidth | at least 10 GHz | 23.0 GHz | 19.6 GHz, slow_hot |
| S11, 0.1 to 6 GHz | at most -10 dB | -14.1 dB | -13.4 dB, fast_cold |
| S22, 0.1 to 6 GHz | at most -10 dB | -15.6 dB | -10.8 dB, fast_cold |
| mu, 10 MHz to 50 GHz | above 1 | 1.46 | 1.37, fast_cold |
| Pulse overshoot | at most 10 % | 3.8 % | 5.9 %, fast_hot |
| Pulse rise time, 10 to 90 % | at most 50 ps | 25.1 ps | 27.6 ps, slow_cold |
| Vce of every HBT at 2.625 V | at most 1.5 V | | 1.26 V, fast_cold |
| Supply power | at most 80 mW | 44.6 mW | |
| Least loop phase margin, photodiode and bond wire at IN | at least 45 deg | 75.7 deg | 74.5 deg, fast_cold; a 50 ohm source at IN lowers the servo's margin |
| Model bandwidth against the transistors | at most 15 % | 10.7 % | 12.9 %, fast_cold |
| Group-delay variation, 0.5 to 8 GHz (stretch) | at most 15 ps | 15.7 ps | 16.8 ps, fast_cold (missed) |
| Noise figure at 2 GHz (stretch) | at most 6 dB | 5.0 dB | 5.4 dB, slow_cold |

The project's own rows for the amplifier in its LIDAR channel and on its
regulated supply, from the same run, are listed below.

| Figure | Own limit | tt | Worst corner |
|--------|-----------|----|--------------|
| Largest Vout/Ipd, 1 MHz to 1 GHz, over its 1 GHz value | at most 1 dB | 0.01 dB | 0.04 dB, slow_hot |
| Tail, 1 to 50 ns after the 200 uA pulse | at most 2 % | 0.22 % | 0.28 %, fast_cold |
| Recovery after a 2 mA, 200 ps pulse | at most 5 ns | 2.98 ns | 3.45 ns, fast_cold |
| Vout/Ipd peaking above 1 GHz | at most 1 dB | 2.26 dB | 2.73 dB, fast_cold (missed) |
| Q1 current, both supply ends | 3.3 mA within 10 % | 3.30 mA | 3.21 mA, fast_cold |
| Largest Vce through the 200 uA pulse, 2.625 V | at most 1.5 V | | 1.38 V, fast_cold |
| OUT less Q2b's Vbe, both supply ends | at least 0.3 V | 0.44 V | 0.40 V, slow_cold |
| Least mu with bond wires, OUT loaded on board ground | above 1 | -0.45 | -0.63, fast_cold (missed) |
| Least mu with bond wires, OUT loaded on chip ground | above 1 | 1.46 | 1.37, fast_cold |
| Largest Vout/Vvcc, 1 MHz to 1 GHz, photodiode at IN | at most -10 dB | -21.2 dB | -19.7 dB, slow_cold |
| Supply power, tt / fast_hot at 2.625 V | at most 47 / 50 mW | 44.6 mW | 46.8 mW, fast_hot |
| Regulator phase margin | at least 60 deg | 89.9 deg | 89.8 deg, fast_cold |
| Largest Vce through the 2 mA pulse (printed) | | 1.63 V | 1.66 V, slow_cold |
| 1 dB compression of the pulse peak (printed) | | 716 uA | 624 uA, fast_cold |

In 20 fixed-seed mismatch samples at tt, S21 at 1 GHz lies between 17.3 and
18.3 dB, the supply power between 42.5 and 46.1 mW and Q2b between 11.21
and 12.38 mA. `signoff run signoff/sorfeed_layout.toml` of the same day
ends SIGNOFF PASS: zero DRC errors, an LVS match of both blocks and the top
cell, and S21 at 1 GHz of 16.9 dB or more on the whole extraction. Both
configurations use the project's own extraction, which adds the ESD diodes
that Magic leaves out and names repeated HBTs after the circuit. The top
cell measures 800.2 x 317.0 um. The crossings outside the sign-off corners
are recorded in doc/crossings.rst. The rows still missed, and the parts
not built yet, are listed in signoff/pending. The datasheet is
doc/datasheet.rst.

## 3. Set-up

The machine must carry ngspice, OpenVAF, KLayout, Magic, Netgen, the IHP
SG13G2 kit under $PDK_ROOT and the `signoff` command. Two commands run the
main benches at one corner and then the whole test suite:

```
make benches CORNER=tt
make test
```

On a fresh clone the first command draws and extracts the layout, compiles the model and
installs the Python package (numpy, scikit-rf, pytest and matplotlib) into
a venv under build/venv before it runs the benches. The venv is built from
`python3`, or from the interpreter named by PYTHON, so it also serves where
the system Python refuses a global pip install (PEP 668). The install runs
once, and again only when pyproject.toml changes. signoff runs the bench
scripts with the `python3` found on PATH, so make puts build/venv/bin first,
and a `signoff` run outside make needs the same.

`make benches` runs every bench even where one misses a row, prints every
figure and miss, ends with a line per bench, and fails only where a
simulation could not run. `make test` runs pytest, draws and extracts the
layout, compiles the model and then runs `signoff run` on every configuration in
signoff/. It is the command that CI runs (.ci/run). `make layout`, `make
extraction`, `make model` and `make install` do one step of the set-up
alone. `make crossings`
and `make compare` run the corner crossings and the single-transistor
comparison, outside CI.

## 4. Sign-off

The project needs `signoff`, the sign-off tool installed on the machine
(`signoff help` describes it). signoff/sorfeed.toml runs the benches on the
extracted blocks at every corner and mismatch sample and holds each figure
to the locked limits in signoff/sorfeed.limits.toml. signoff/sorfeed_layout.toml
checks DRC and LVS of both blocks and the top cell against
signoff/sorfeed_layout.limits.toml. Only a last line of SIGNOFF PASS means
that a configuration is signed off. SIGNOFF OPEN means that every failing
item stands in signoff/pending, which CI prints.
