Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it
and saw only the requirements and the plan. They worked concrete cases through it
by hand and reported faults that they could show. A second reading of the plan
added two cases (S1, S2). The table keeps the result. A fix that the simulations
later changed is noted in the fix column and described in doc/failures.md.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - ff_hot, code 0: a PMOS follower can't hold the mirror input at 0.35 to
       0.6 V. IN clamps at VSS, each M2 sinks 0.7 to 1.8 mA at code 0, and the
       first LSB after each handoff reads near 0 LSB.
     - serious
     - An input amplifier holds IN at VRI by driving the common gate. M2's drain
       is held at VRI by a gain-boosted cascode, so M1 and M2 see equal drain
       voltages.
     - rows dnl, handoff_step and function_corners at every corner; pin current
       at code 0 printed by the dnl bench (dnl.iled_code0_ua)
   * - R2
     - tt, code 1023: the input loop had 5 to 15 degrees of phase margin, with
       the gate line's 3 pF pole below crossover.
     - serious
     - Miller compensation with the kit's MIM capacitor and poly resistor, sized
       from the 2 uA pre-bias to 258 uA. It left 38 degrees at ff_hot and code 0
       and was replaced by indirect compensation (R11), which reads 55 to 71
       degrees over the three corners (doc/failures.md).
     - row stability (Tian probe of all twelve loops at codes 0 and 1023);
       settle_fall at every corner
   * - R3
     - ss_cold: pfet_01v8 cascodes would need VCP below VSS, the on switch sits
       0.9 to 1.1 V up, and the dump OTA's PMOS pair starves its tail.
     - serious
     - Cascodes, switches and OTA pairs in pfet_01v8_lvt. The switches' bodies
       sit on their common source, so the on switch has no body effect.
       The VCP diode was later enlarged, because at 1.62 V it held VCP near
       0.2 V and left the cascodes short of margin (doc/failures.md).
     - least PMOS saturation margin printed by the dnl bench
       (dnl.pmos_margin_min_v) at every corner; row dnl at ss_cold
   * - R4
     - every corner, code 1023: a plain L 0.5 um cascode moves full scale 5 to
       6 % from 0.7 to 3.6 V, and impact ionisation adds about 1.6 %.
     - serious
     - Gain-boosted output cascode of L 1 um, its substrate current printed.
     - row compliance; compliance.mc2_isub_ua at 3.6 V
   * - R5
     - ss_cold: the output cascode needs its gate near 1.33 V, within 0.07 V of
       the rail.
     - serious
     - Wide cascode driven by the boost amplifier. Simulation showed that a
       g5v0d10v5 cascode needs 1.53 V even at 6 mm, so the cascode became the
       native nfet_05v0_nvt (doc/failures.md). M1 and M2 stay g5v0d10v5.
     - compliance.mc2_gate_headroom_v at ss_cold; rows compliance and
       fs_trimmed at ss_cold
   * - R6
     - full scale found at 1.8 V and 27 C drifts a few percent at ss_cold with
       the array cascodes at their knee.
     - minor
     - Cascodes kept saturated, and the reference diode built like an array
       branch with its own cascode at the segment's current density.
     - row fs_trimmed at every corner
   * - R7
     - ss_cold: an LED model that follows the corner temperature sits the pin
       near 0.85 V, so the 0.7 V case is never run.
     - minor
     - The LED junction is held at 27 C by its instance temperature.
     - transient.pin_fs_v printed at every corner
   * - R8
     - settling timed from the falling edge adds the retiming latency.
     - minor
     - Settling is timed from the rising edge that loads the retiming register.
     - rows settle_rise and settle_fall
   * - R9
     - a whole sign-off run exceeds 30 minutes once faults rerun their rows at
       every corner.
     - minor
     - Circuit faults aim at short rows, the layout fault at LVS, and the
       transient bench has a step limit.
     - bench run times in doc/failures.md
   * - S1
     - The real decoder drives the switches only at codes 0, 255 and 1023, so an
       LSEL bus wired in reverse or two mirror columns swapped between decoder and
       switch row pass every row.
     - serious
     - A bench steps the whole macro with its decoder through codes 1 to 32 and
       both ends of every segment, and checks each mirror input's and dump
       node's current against the mapping.
     - own row function_wiring (wiring.misrouted)
   * - S2
     - After 255 to 0 the input amplifier drags the gate line towards VSS. A
       return to 255 one or two clocks later must first slew it back.
     - serious
     - A clamp holds the gate line at a replica of M1 at 1/16 of M1's code-0
       density, and a slew-assist diode from IN charges the gate line from the
       step current itself. The clamp alone stops the gate line near 0.25 V,
       so the fast rise after a fall rests on the diode (doc/failures.md).
     - own rows settle_rise_one_clock and settle_rise_two_clocks; settle_rise is
       the slowest of four rises

Second round
------------

Held on the plan's second revision, after the first circuit had been simulated.
One reviewer who had no part in the plan read the specification, the locked
limits, the plan and the circuit's SPICE, and worked the cases below by hand. A
reading of the first circuit's waveforms added R15. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R10
     - tt, first sample, with the array drawn: the dnl bench reads the PMOS
       margin from device vectors of the array, which extraction renumbers, so
       the run is void and dnl and handoff_step fail at every corner.
     - serious
     - The margin is read from node voltages that survive extraction (the
       group nodes, VCP and the switch sources), against the saturation voltage
       of the same unit and cascode in the input mirror, which stays schematic.
     - rows dnl and handoff_step with bretrim_array's layout key set;
       dnl.pmos_margin_min_v
   * - R11
     - ff_hot, 0 to 255: CC puts about 1.2 pC on the RZ node, which drains into
       IN with RZ x CC near 150 ns. A pre-bias of 4 uA only halves RZ and leaves
       a 6 % tail that needs 135 ns to reach 1 %.
     - serious
     - CC runs from IN to the input amplifier's folding node, whose voltage
       does not move with the code, so no zero resistor is charged. The input
       pair is degenerated while M1 carries less than about 16 uA, for the
       margin at code 0. The pre-bias stays at 2 uA (doc/failures.md).
     - rows stability and settle_rise at every corner; crossings
       (doc/crossings.md)
   * - R12
     - A set TRIM bit takes its fraction out of the diode, so the unit current
       goes as 128/(144 - t). A linear model law is 1.0 to 1.6 % off at the ends
       of the range.
     - serious
     - The model uses the circuit's law and is compared at TRIM 16, 0 and 31,
       the worst of the three being the figure. The largest error is at
       TRIM 31, about 0.3 % (doc/failures.md).
     - rows model_agree_255 and model_agree_1023 at every corner; the planted
       reversed TRIM bus, which only the whole core sees
   * - R13
     - The stock sky130hd flow stops at its first OpenROAD step with CORNERS
       set, because the platform defines no slow or fast Liberty, and it
       applies no derate.
     - serious
     - The design's flow configuration (flow/config.mk) sets both Liberty
       lists, with ss_n40C_1v60 as the slow one because the cells are slower
       cold than hot at 1.60 V, and the SDC sets the 5 % derate, which the
       flow bench reads back from the timer's own write_sdc.
     - rows flow_setup, flow_hold, flow_violations and flow_derate
   * - R14
     - The model, the flow, DRC, LVS, extraction and two new faults take the
       whole run from 42 to about 55 minutes.
     - serious
     - The dnl codes run as one continuation sweep in place of cold operating
       points, and faults aim at rows without samples.
     - bench run times in doc/failures.md; the time of each landing's
       `.ci/run`
   * - R15
     - tt, 4.2 V LED supply, rise from rest: the current still creeps by 15 uA
       in the last 50 ns of the window, so a final level taken there reads the
       settling time 20 to 30 ns short.
     - serious
     - The settled level is carried from the last three 50 ns block means of
       the window to their limit, so a tail slower than the window is judged
       against where it ends. A tail too slow to carry on reads the whole
       window, unless the last blocks move by less than a tenth of the band.
     - tests of benches/transient_post.py on a two-exponential signal;
       transient.settle_tail_max_ns and transient.end_drift_max_pct printed at
       every corner
   * - R16
     - The settling budget added to 165 ns against a 150 ns target, and the
       block bench ranked settling three times too fast.
     - minor
     - Input loop at most 105 ns, and candidates ranked on the whole core's
       ff_hot transient.
     - row settle_rise at ff_hot

Third round
-----------

Held on the plan's third revision (a trim of the four mirror ratios, a standby
mode, the output mirror's devices drawn), after the whole specification was
signed off. One reviewer who had no part in the plan read the specification,
the locked limits, the plan, the circuit's SPICE, the recorded failures and the
model's INL table, and worked the cases by hand from the kit's model and
Liberty files. R18 was also checked by a block run of one output mirror with
M1's gate offset by 4.4 mV. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R17
     - ss_cold, 0 to 255: a width trim's finger gates sit behind a CMOS pass
       gate that can't pass the 1.06 V gate line, so the fingers lag by
       microseconds and the pin is about 8 % short.
     - serious
     - No switch sits in the gate line. The ratio trim is an offset between
       M1's and M2's gates: a 2.45 kohm resistor from the gate line to M1's
       gate, fed by a 7-bit current DAC whose lvt PMOS steering switches pass
       its current into either end at 0.5 to 1.1 V.
     - row fs_trimmed (the trim bench searches every MTRIM at 1.8 V and 27 C
       of each corner's process); settle_rise at every corner with the trim
       in place
   * - R18
     - tt, sample 7: a width trim and a model of one ratio and one intercept a
       mirror leave 1.3 to 1.5 LSB of bow from M1's threshold offset, which
       the model can't show.
     - serious
     - The offset trim cancels the threshold offset itself at every current.
       The model takes each mirror's output at eight input currents and at
       MTRIM 0, 64 and 127, interpolated, and the whole core is compared with
       it at code 128 as well as 255 and 1023.
     - row inl_model at every corner after the model's trim procedure;
       model.agree_128_pct printed; rows model_agree_255 and model_agree_1023
       over TRIM 16, 0, 31 and MTRIM 64, 0, 127
   * - R19
     - Any corner, standby: pulling VCP to VDD turns off the reference cascode
       and VBP collapses, so the wake-up overshoots and misses 2 us.
     - serious
     - Open: the standby mode is not built yet. The reference cascode gets a
       gate node of its own when it is.
     - not yet covered
   * - R20
     - tt, EN low, CLK at 10 MHz: the retiming register's clock draws about
       12 uA against a 1 uA standby target.
     - serious
     - Open: the standby mode is not built yet. The register's clock will be
       gated by the kit's clock-gate cell.
     - not yet covered
   * - R21
     - The standby bench, the mirror search and a second block set in the
       model bench take the rows to about 9,600 CPU seconds against 1800 s on
       eight cores.
     - serious
     - The stability bench takes one operating point a code and runs its
       probes in three groups side by side from it, at 10 points a decade.
       The trim bench runs the whole procedure as one transient held in turn.
       The model bench takes both block sets in one run, and one set where
       the corner is the trim point. Under sign-off the stability bench runs
       one job, because six runs side by side at three corners outgrew 23 GiB.
       The dnl, compliance, model, transient, trim and wiring decks take KLU
       and longer steps where only settled ends are read, and the trim
       procedure pairs its reads in fewer holds. Met: the sign-off run of
       0f6fec3 took 971 s on 8 cores, of which the rows took 586 s and the
       planted faults 331 s. The standby bench is not built yet.
     - the run time of `.ci/run` in the README; bench run times in
       doc/failures.md
