===========================
sorfeed design review table
===========================

The plan was checked before design work against the requirements alone, by
hand calculation from the kit's model cards. The table below keeps each
failing case that was shown, its severity, the fix taken, and the testbench
or sign-off row that covers it. A second reading of the plan added cases S1
and S2. Cases R11 to R16 were measured on the first complete schematic, and
L1 to L5 come from the reading of the layout and sign-off plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A bias that fixes the current of Q1 lets the output stage take up
       the 0.36 to 0.8 V swing of VCCA - n1, so Q2b runs from 6 to 19 mA
       and OUT moves by 0.5 V between corners.
     - serious
     - The mirror's output HBT compares e2 with IREF x Rref (rsil) and
       drives VBIAS, holding Q2b near 12 mA. Q1 (Nx 6) takes up the swing.
     - op bench, rows output_stage_current, emitter_current, vbc_max at
       every corner and both supply ends; loop row servo_loop_gain.
   * - R2
     - A collector resistor on Q1 gives Vce above 1.5 V at 2.375 V, which
       the locked row (2.625 V only) does not see.
     - serious
     - Q1d, a diode-connected npn13G2, is the collector drop of Q1.
     - op bench at 2.375 V, row vce_low_supply (1.4 V).
   * - R3
     - After PD is released or with IREF missing, Q1 is off until Cf1
       charges and the Darlington saturates, with about 7 mA in Q2a.
     - serious
     - Rd2a of 490 ohm. The n1 clamp is released with the header (S1).
     - startup bench, row startup_emitter_current (still open: 3.99 mA at
       fast_cold while Cf1 charges); op bench, row missing_iref_current.
   * - R4
     - 20 uA of DC photocurrent through RB moves the output stage by 20 %
       and can cut off the beta helper. IN cannot be AC-coupled.
     - moderate
     - IN is DC-coupled, a VBIAS bleed of at least 200 uA sinks the
       photocurrent and the servo corrects the shift.
     - op bench with 20 uA into IN, row photocurrent_shift.
   * - R5
     - The beta-helper loop has 3 to 14 degrees of margin at fast_cold, and
       mu cannot show an internal right-half-plane pole.
     - serious
     - Compensation in the bias block, and every loop shown by a probe.
     - loop bench (double injection in the global, local, servo and
       beta-helper loops, with the dark photodiode and bond wire at IN),
       locked row loop_phase_margin.
   * - R6
     - The report's pole equations omit Rc1 from the load of Q1 and keep
       only Cpi, and miss the bandwidth by a factor of three.
     - serious
     - The model adds Cmu with its Miller factor, Ccs, pads, node
       capacitances, Rc1 and re. The output stage is split at the local
       loop, whose two poles the global loop then closes, and Cpk's lift
       of G_m1 is kept (datasheet section 8).
     - model bench at every corner: its open-loop bandwidth lies within
       2.1 % of an open-loop AC run of the transistors (Rf1 and Cf1
       returned to ground at both ends), and its poles are printed beside
       a three-pole fit of that run.
   * - R7
     - A model exact for the bare schematic sits at the 15 % limit on the
       extracted netlist.
     - serious
     - The model reads node capacitances from the netlist and is held to
       7 % of its own error.
     - model bench at every corner, rows model_bandwidth (15 %) and
       model_bandwidth_target (7 %), and its bandwidth without the
       extracted capacitances (bw_bare_ghz, 38 to 45 % above the
       transistors).
   * - R8
     - Damping judged on S21 with a 50 ohm source misses the overshoot
       with the photodiode, whose current drive raises the loop gain.
     - serious
     - Damping is judged on Vout/Ipd with the photodiode and bond wire.
     - pulse bench (transient and Vout/Ipd), rows overshoot, rise and
       transimpedance_peaking.
   * - R9
     - Cf1 sized for a large Rf1 leaves S11 at 100 MHz with 1 to 3 dB of
       margin.
     - moderate
     - Cf1 is 37 pF in five cap_cmim plates of 70 um.
     - sparam bench, row s11_100mhz (-11 dB).
   * - R10
     - Kind models runs no DRC or LVS, and a circuit fault leaves the GDS
       unchanged once a layout exists.
     - serious
     - A configuration of kind analog for the drawn cell, with faults that
       rebuild the layout.
     - Open: the layout and the faults are not built yet
       (signoff/pending).
   * - S1
     - Holding the n1 clamp after PD is released puts the whole supply
       across the Darlington while VCCA rises, and the release never comes
       because the servo holds VBIAS low while e2 is at 0 V.
     - serious
     - The header and every clamp are driven by PD alone, so the n1 clamp
       is released as the header turns on.
     - startup bench records every Vce through the ramp and both PD edges,
       row startup_vce (1.5 V). Still open: while Cf1 charges, Q1 reaches
       1.92 V, Q2b 1.70 V and the reference HBT 1.64 V.
   * - S2
     - Removing the wire-load estimates once a layout exists leaves the
       loop bench, which must cut internal nets, with no wiring at all.
     - moderate
     - Superseded by L5. The estimates now live in circuits/sorfeed_wired.sp
       and every bench of CI simulates the extraction, which holds the
       wiring.
     - See L5.
   * - R11
     - At slow_cold and 2.375 V only 0.33 V is left across Rc1 and Rf2
       carries 1.9 mA of its 4 mA as DC to OUT, so Q1 runs at 2.06 mA.
       S11 reaches -10.2 dB and the pulse rise 42.9 ps (43.7 ps at a
       crossing), with no margin left for extraction.
     - serious
     - Rf2 is AC-coupled through Cf2, so Q1 takes the whole Rc1 current.
       Rcc is shortened to 110 ohm to re-centre OUT, Q2b goes to Nx 8 and
       Q2a to Nx 2 for their saturated currents, Cf1 and Cf2 are held to
       three plates and one for the substrate capacitance they add, and
       Rf1 is raised to 230 ohm to damp the bond-wire resonance.
     - sparam and pulse benches at every corner on the extraction, rows
       s11_max, s22_max, s21_1ghz, bandwidth, rise and overshoot;
       ``make crossings`` (doc/crossings.rst).
   * - R12
     - The device table of the op and start-up benches gave QS's emitter
       as node ref after QS got its own emitter resistor, so its Vce and
       Vbc were read across the wrong nodes.
     - moderate
     - The table is read from the circuit files, with each block's ports
       mapped to the top level.
     - pytest tests/test_hbts.py (every node of the table is saved by op
       and startup) and tests/test_netlist.py.
   * - R13
     - The Touchstone reader measured a file against its own reference
       impedance, so a 75 ohm file moved S11 by 1.9 dB.
     - moderate
     - A reference impedance other than 50 ohm is refused.
     - pytest tests/test_touchstone.py, case ref_75_ohm.s2p.
   * - R14
     - The beta-helper return ratio of -4584 at 1 kHz was an AC artifact
       of the HBT self-heating model, and phase_margin returned 93 and
       87 degrees for a latching loop and for a loop with an open-loop
       right-half-plane pole. A loop that never reached unity read 180
       degrees.
     - serious
     - The helper is measured with self-heating off in Qref. A loop with
       ``|T|`` above 1 at 1 kHz and a phase more than 90 degrees from 0 fails
       the bench. The least ``|1 + T|`` and the gain margin are printed beside
       each margin, and a loop with no crossing is reported as such. Each
       loop is cut by the nets on its device's pins, so the cuts hold on
       the extraction.
     - loop bench, rows loop_phase_margin and servo_loop_gain; pytest
       tests/test_loop.py (latching loop, open-loop RHP pole, known gain
       margins).
   * - R15
     - A 10 % IREF step overshoots the Q2b current by 21 to 38 % of the
       step, and a 50 mV VCC step moves it by 5 % for 0.3 us, which no
       bench recorded.
     - moderate
     - The step bench records both. The VBIAS sink, which copies IREF,
       gets a 50 kohm and 8.4 pF filter on its base, so a step of IREF no
       longer reaches VBIAS ahead of the servo.
     - step bench, rows step_overshoot (25 %) and step_settle (2 us).
   * - R16
     - After PD release and the supply ramp Q2b stays above 1.2 times its
       final current for 0.52 to 0.78 us, where the documents said
       100 ns. ``make benches`` stopped at the first bench that missed a
       row, so later benches never ran.
     - minor
     - The text is corrected. ``make benches`` runs every bench, prints
       every figure and miss, and fails only where a simulation could not
       run.
     - startup bench (settle_us); pytest tests/test_run_all.py.
   * - L1
     - The servo compares e2 with the drop across Rref, each against its
       own block's ground, so 4 mV of shared ground moves Q2b by 4 %,
       which a capacitance-only extraction cannot show.
     - serious
     - Rref returns on its own wire to a Kelvin ground pin fed from Re2's
       ground terminal, and Qout senses e2 at Re2's top terminal.
     - Layout script (Kelvin wiring), bias cell listed with joined gnd
       pieces in both configurations; the datasheet gives the budget and
       the drawn resistances.
   * - L2
     - Both leaves can pass DRC and LVS while the top that abuts them
       shorts or opens a shared net.
     - serious
     - The analog configuration lists the top cell sorfeed, and the
       layout fault is planted at the common edge.
     - ``signoff run signoff/sorfeed_layout.toml`` (DRC and LVS of the
       top), fault fault_layout.
   * - L3
     - Extraction could push the slow-corner rise past 50 ps, and IN had
       to cross to the bias block for RB.
     - moderate
     - The rise was brought to 30 ps or less on the schematic before
       drawing, and RB moved into the amplifier block.
     - pulse bench at every corner on the extraction, and at the crossings
       on the first extraction (doc/crossings.rst).
   * - L4
     - A circuit fault that changes a connection, or a size that the
       layout does not follow, moves no row or fails for another reason.
     - moderate
     - The circuit fault is a value slip that the layout script carries,
       and its build is ``make layout`` followed by ``signoff extract``.
     - faults fault_sparam, caught by the s11_max row, and fault_model,
       whose build also compiles the model, caught by the model_peaking
       row.
   * - L5
     - Removing the wire-load estimates from the top leaves schematic-only
       runs with no wiring.
     - moderate
     - The estimates live in circuits/sorfeed_wired.sp, which the
       comparison configuration lists as the cell sorfeed.
     - ``make compare``; the datasheet's bench table names each bench's
       netlist.

The drawn amplifier was then read in the use that the LIDAR channel makes
of it, and the revised plan for a DC-coupled global loop was checked once
more by hand and on lone devices. Cases K1 to K9 come from that reading of
the extraction before the change, and C1 to C5 from the check of the plan.
Figures of the fix are from ``signoff run signoff/sorfeed.toml`` of
2026-12-23 on the extraction unless named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - K1
     - Cf1 opened the global loop below 31 MHz while the servo crossed at
       4 to 7 MHz, so Vout/Ipd rose 15.0 dB above its 1 GHz value between
       1 MHz and 1 GHz.
     - serious
     - Rf1 DC-coupled from b2, Cf1 removed, servo on one pole below 1 MHz.
       The largest rise is now 0.04 dB.
     - row zt_flatness (1 dB) at every corner.
   * - K2
     - The output still carried 2.5 % of the 200 uA peak between 1 and
       50 ns after it.
     - serious
     - As K1, and the servo's sense filtered (failure note 31). At most
       0.42 % (fast_cold).
     - row pulse_tail (2 %).
   * - K3
     - After a 2 mA pulse the output stayed off its baseline by more than
       10 % of a 20 uA peak for 198 to 276 ns, through Cf1, RB and the
       servo.
     - serious
     - As K1 and K2, with Rf2 DC-coupled so that Cf2 no longer stores the
       overload (C2). 0.96 to 2.68 ns.
     - row overload_recovery (5 ns); the overload bench's step check.
   * - K4
     - IN had no ESD protection, and the kit's diodes raise the
       transimpedance peaking.
     - serious
     - diodevdd_2kv and diodevss_2kv on IN, IREF and PD, drawn beside each
       pin and signed off on the project's own extraction. The peaking is
       3.19 dB at fast_hot and stays open.
     - row transimpedance_peaking (pending); LVS of both blocks and the
       top.
   * - K5
     - Q1's collector strap had 21 Via1 cuts, 0.58 mA a cut at fast_hot
       against 0.4 mA, and n1's Metal1 carried exactly its limit.
     - moderate
     - 51 cuts (0.22 mA a cut at 11.4 mA), n1 in 16 um of Metal1 and
       Metal2 (0.75 mA/um).
     - currents printed by the layout script (``make layout``).
   * - K6
     - n1 ran 178 um into the bias block to its power-down clamp.
     - moderate
     - The n1 clamp sits beside Q2a in the amplifier block; n1 now runs
       72 um and carries 29 fF of wiring, with Cn1 placed beside it.
     - LVS of sorfeed_amp; the extraction.
   * - K7
     - On a clean clone ``make benches`` failed with no layout, and the
       install failed where the system Python refuses pip.
     - moderate
     - ``make benches`` draws, extracts, compiles the model and installs
       into a virtual environment under build/.
     - .ci/run, which calls ``make test`` in a fresh clone.
   * - K8
     - An all-zero S21 gave a group-delay variation of 0 and a NaN
       bandwidth.
     - moderate
     - Every measurement that reads S21 refuses a zero at any grid point.
     - tests/test_measure.py.
   * - K9
     - The datasheet put Cpk's bottom plate on e1.
     - minor
     - The text follows the netlist and layout (bottom plate on ground).
     - none; a document fix.
   * - C1
     - With Rf1 from b2, 0.25 to 0.62 mA of DC enters IN and leaves only
       through RB, which the VBIAS drive could not sink.
     - serious
     - RB of 900 ohm and a 400 ohm bleed at VBIAS, so VBIAS reaches 0.33 V
       at slow_hot with the source still conducting.
     - op bench rows output_stage_current, vce_max, vbc_max at every
       corner and both supply ends; noise_figure (4.95 dB at slow_hot).
   * - C2
     - With Cf1 removed, Cf2 still stored the overload's charge.
     - serious
     - Rf2 DC-coupled. Q1 then runs at 2.4 to 2.9 mA at slow_cold, and
       S11 there is -10.7 dB.
     - row overload_recovery; rows s21_1ghz and s11_max.
   * - C3
     - The header loop cannot regulate at 2.375 V unless it keeps 0.15 V
       across the header.
     - serious
     - The header holds VCCA at n1 plus IREF/2 x Rx, at most 2.21 V at
       slow_cold, so 0.17 V is left across it at 2.375 V. Q1 runs at
       3.21 to 3.39 mA at every corner and supply (extracted).
     - rows q1_current and supply_rejection; op bench prints header_drop_v
       at both supply ends.
   * - C4
     - Option B's current source as one PMOS would put 190 to 405 fF on IN.
     - serious
     - Option A was built, so IN carries no source.
     - row s11_max; row transimpedance_peaking.
   * - C5
     - The power budget of the next step left out option B's Rf1 current.
     - moderate
     - Option A adds no supply current to Rf1; the VBIAS drive takes 0.2 to
       2 mA. With the regulated supply the power is
       45.7 mW at tt and 47.8 mW at fast_hot and 2.625 V.
     - rows power, power_budget_typical (47 mW) and power_budget_fast_hot
       (50 mW); op bench at every corner.

The drawn amplifier was then read in its package and against the
discriminator that follows it. Cases P1 to P7 come from that reading of
the extraction of the DC-coupled amplifier, and P8 from its bench. The
figures of the fix are from schematic runs of 2026-12-23 unless named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - With 0.5 nH in VCC and 0.25 nH in GND the least mu was 0.19 (tt)
       and 0.08 (fast_cold), with 0.25 and 0.1 nH -0.27; the chip had no
       decoupling.
     - serious
     - 20 pF of cap_cmim on VCCA in four plates beside the Rc1 and Rcc
       risers, the regulator designed with it as its load. The figures
       were made on a bench whose GND lead carried no current (P8). With
       the ground really on its lead, OUT's 50 ohm load on board ground
       makes the amplifier oscillate near 15 to 22 GHz; with the load on
       the chip's ground, as in the channel, the least mu is 1.35 or more.
     - package bench, rows mu_package (pending, analysis in the design
       faults, entry 42) and mu_package_channel.
   * - P2
     - Q2b's Vce was 1.57 V through the 200 uA pulse and 1.84 V through
       the 2 mA pulse, Q2a 1.94 V, at fast_cold and 2.625 V; the locked
       row sees rest only.
     - serious
     - VCCA regulated and Rcc re-centred: OUT sits 0.40 V or more above
       Q2b's Vbe, and the largest Vce through the 200 uA pulse is 1.37 V.
       Through the 2 mA pulse Q2b still reaches 1.56 to 1.65 V.
     - rows vce_pulse and out_level; overload bench prints vce_2ma_v;
       open item channel:vce_through_2ma_pulse.
   * - P3
     - Supply power was 55.6 mW at tt and 71.9 mW at fast_hot and
       2.625 V, because Q1 followed the voltage left across Rc1.
     - moderate
     - Q1 at a fixed 3.3 mA, Rf2 raised to 1.5 kohm.
     - rows power_budget_typical and power_budget_fast_hot.
   * - P4
     - With the photodiode at IN, VCC ripple reached OUT at -14.1 dB
       (fast_cold) to -18.0 dB (slow_hot), worst at 1 MHz.
     - serious
     - The regulator holds VCCA against VCC below its 1.2 to 5 MHz
       crossing, and the header is a current source above it.
     - supply bench, row supply_rejection (-22 dB or better).
   * - P5
     - vbc_max at 0.59 V: the helper, the sense pair, Q2a and Q1d.
     - moderate
     - NMOS helper from VCC, wider cascodes gated from VCCA, a W/L 16
       mirror, a 24-finger VBIAS source and Rd2a of 50 ohm bring every
       HBT but Q1d to -0.1 V or below; Q1d is a diode and sits at 0 V.
     - row vbc_max (pending, out of reach for Q1d by construction).
   * - P6
     - startup_vce at 1.73 V through the supply ramp.
     - moderate
     - The regulated VCCA lowers it to about 1.6 V. Q2b carries little
       current while VCCA passes two Vbe, so any slow ramp crosses 1.5 V.
     - row startup_vce (pending, design faults entry 43).
   * - P7
     - The VBIAS source carried about 12 mA/um in one finger of Metal1.
     - moderate
     - 24 fingers on 1 um Metal2 taps, and the layout script fails its run
       when a strap exceeds the kit's current densities.
     - layout script's current table at the fast_hot operating point.
   * - P8
     - ngspice takes a node named gnd as the global ground, also as a
       subcircuit's pin, so a package bench that joins the DUT's gnd to a
       chip ground behind a bond wire moves no ground.
     - serious
     - The package bench renames gnd in its copy of the netlist and fails
       unless the GND lead returns the supply current within 1 %.
     - package bench; its tests run the two-resistor deck that shows the
       trap.
