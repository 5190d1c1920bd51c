===========================
sorfeed design review table
===========================

The plan was checked before design work against the requirements alone, by
hand calculation from the kit's model cards. The table below keeps each
failing case that was shown, its severity, the fix taken, and the testbench
or sign-off row that covers it. A second reading of the plan added cases S1
and S2.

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
       beta-helper loops), locked row loop_phase_margin.
   * - R6
     - The report's pole equations omit Rc1 from the load of Q1 and keep
       only Cpi, and miss the bandwidth by a factor of three.
     - serious
     - The model adds Cmu with its Miller factor, Ccs, pads, node
       capacitances, Rc1 and re.
     - Open: the model is not built yet (signoff/pending, model).
   * - R7
     - A model exact for the bare schematic sits at the 15 % limit on the
       extracted netlist.
     - serious
     - The model reads node capacitances from the netlist and is held to
       7 % of its own error.
     - Open: the model and layout are not built yet (signoff/pending).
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
     - The estimates stay in circuits/sorfeed.sp for every schematic run
       and are left out of the layout's own netlists.
     - loop, op and noise benches include the top level with its estimates.
