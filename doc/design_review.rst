Design review
=============

The architecture was reviewed before design work by readers who had no part in it, working concrete cases through it. A second reading of the plan added the cases R1 to R4. Each row gives the failing case, its severity, the fix taken into the design, and the bench that covers it. The column *Status* says whether that bench has been run on the current design. The figures are in the README's table of results, which names its runs. "run" means the bench has been run at tt at least. The full sign-off run over every corner and sample had not finished when this table was last written.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 17 10

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Status
   * - DR1
     - serious
     - Break-before-make multiplexers leave n0 without a path on a 0 to 32 step. The 100 uA sink pulls n0 down, the mirror leaves saturation and out dips toward 0.6 V for up to half a cycle.
     - Every multiplexer and steer gate has a skewed driver in duffel_core that makes within about 1 ns and breaks over about 5 ns, so the old and the new path overlap.
     - cal: t_settle_us, glitch_mv
     - run
   * - DR2
     - serious
     - User mute that moved only the steer kept the code's network. Muted at code 0 the output sits at about 4.5 Vos, so 0.45 mV of op-amp offset already misses the 2 mV row.
     - In run, mute drives the mute network (the code-127 network) and the steer together.
     - cal: offset_after_mv in user mute entered from code 0
     - run
   * - DR3
     - serious
     - The dump current changes with the code, so any resistance in the dump path moves dump against a separate vcm. 50 Ohm gave -0.44 dB at code 63.
     - The TIA's non-inverting input is a Kelvin sense of the dump rail at the ladder. vcm serves only the comparator. Both come from one 0.6 V source through 50 Ohm each.
     - sweep: err_0_63_db, err_0_127_db, with 50 Ohm in the dump path
     - run
   * - DR4
     - serious
     - A code registered on the rising edge, then a multiplexer change within a clock phase, gave a 0 to 32 step of 1.3 to 1.8 us.
     - The code is registered on the falling edge and the drivers switch in nanoseconds.
     - cal: t_settle_us from the code's change just after a rising edge
     - run
   * - DR5
     - serious
     - A plain pfet_01v8 input pair has no room for its tail at 0.6 V and 1.62 V. An NMOS pair has none either.
     - pfet_01v8_lvt input pairs in the op-amp and the comparator.
     - loop, psrr and cal at ss_cold
     - run
   * - DR6
     - serious
     - An en drop shorter than a cycle was missed and the search went on without bias. With en high through the supply ramp no reset was asserted.
     - en low clears every controller register at once and its rise is released through two flops. en rises only after the supply.
     - controller smoke test (sub-cycle en pulse); cal (supply ramp with en low). The self-checking logic bench is not built yet.
     - smoke test and cal run
   * - DR7
     - serious
     - The ladder's drop is largest at ss, 85 C and 1.62 V, where n0 fell below the mirror's compliance.
     - The corner ss_hot. The unit is sized there for n0 of about 0.4 V.
     - every row at ss_hot
     - run
   * - DR8
     - minor
     - The rounded mean of two truncating searches leaves up to one LSB, 1.17 mV at ss_hot. With noise the residual reached 2.1 to 2.3 mV.
     - A full LSB is budgeted and the comparator noise is held to 0.15 mV rms.
     - cal: offset_after_mv over mismatch; cmp: noise_uv_est
     - run
   * - DR9
     - minor
     - The trim current is fixed while Rf moves with its corner, so the range is about 56 mV at res low.
     - The range is stated per corner and covers at most 25 mV of offset before calibration.
     - cal: offset_before_mv and trim_code at every corner
     - run
   * - DR10
     - minor
     - The sizing rule bounded rho only, but a_k terminates the cell before it. a7 1.2% low gave 0.066 dB at codes 96 to 127.
     - Each cell's input resistance is held within 0.1% of R as well as its rho.
     - sweep: err_0_63_db and err_0_127_db at tt
     - run
   * - DR11
     - minor
     - The CPU budget left out planted faults, which rerun their row at every corner.
     - The circuit fault aims at err_0_63, a row without samples.
     - the wall time that CI prints
     - run
   * - DR12
     - serious
     - Units of different widths in a binned model drift apart from corner to corner by up to 3%, which moved the error at code 127 by 0.46 dB.
     - One unit device (w 6, l 1) for every element of every cell. Ratios come from series and parallel counts only.
     - sweep: err_0_63_db at every corner
     - run
   * - DR13
     - minor
     - The trim's direction was unstated. For some seeds V(k) - Vmute is zero or negative at high codes, where the error has no value.
     - A higher trim lowers out, and a search keeps a bit while out stays above vcm. A code with no finite error counts as failed.
     - measurement tests with a non-positive difference; cal: trim_code against offset_before_mv
     - run
   * - DR14
     - minor
     - Channel charge of the widest a element gives a glitch of about 25 ns on an even-to-odd step.
     - Kept small by the drivers' edge rate and the feedback capacitor. Measured, not bounded by a row.
     - cal: glitch_mv on the 0 to 32 step. An odd-even step is not in the bench yet.
     - partly run, odd-even step pending
   * - R1
     - serious
     - A trim DAC that is only monotonic can have a 1.8 LSB step at mid-scale. Both searches then end at 63 and 2.1 mV remain.
     - Every trim step within 0.2 LSB of one LSB, over mismatch. Unit sources are separate instances sized for it.
     - trim: dnl_lsb, the project's row trim_dnl
     - run
   * - R2
     - serious
     - After calibration at 1.8 V, a fall to 1.62 V raises R by about half and the muted offset moves by about 7 mV, while every row calibrates and measures at one supply.
     - The controller has a recal input that reruns the searches in mute with the bias on. A cal case that moves the supply after calibration is not built yet.
     - controller smoke test for recal; the supply-step case is on the pending list
     - not run
   * - R3
     - serious
     - The rows for the extracted attenuator pass on the schematic, whose netlist has no wire resistance.
     - The attenuator is drawn next, and err_0_63 and step are then held on its extracted netlist inside duffel_core. Until then both are measured on the schematic, and the layout stands on the pending list.
     - pending list
     - not run
   * - R4
     - serious
     - out had no defined load, so the amplifier was signed off almost unloaded.
     - The interface bounds the load at 5 pF in parallel with 50 kOhm to ground, and every bench that drives out carries it.
     - sweep, cal, psrr, loop
     - run
