Goltick design review
=====================

Findings R1 to R9 come from the review of the plan, S1 to S3 from its second reading, F1 to F11 from the first
cut and the changes after it, F12 to F14 from runs outside the project's benches, G1 to G14 from the review of
the finished specification, and T1 to T5 from the review of the plan for trim and lock. Rows are judged at every
corner unless the row says otherwise.

Severity is high where the finding breaks a row of the specification or the function, medium where it breaks a
budget of the plan or hides a figure, and low where it affects a test's reach only.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - The gate's output named ``release``, a keyword: Icarus stops with a syntax error.
     - high
     - Outputs ``run``, ``clk_en`` and ``sleep``.
     - Verilator lint, Icarus and Yosys build the gate in ``make test``; the rebuilt check compares the netlist.
   * - R2
     - EN falling while stage 1 is low cut a pulse of 0 to T/2 onto CLK_OUT.
     - high
     - RUN clears on a rising CLK edge with EN low; CLK_EN falls on the next falling edge.
     - ``wake``: seven EN stops at stepped phases; rows ``stop_pulse`` and ``first_out_edge``.
   * - R3
     - The gate ran without supply, so power, bounce and leakage missed its flops.
     - medium
     - Every transistor bench simulates the gate's Yosys netlist over the kit's cells.
     - Every whole-circuit bench; ``power_run``, ``pd_current``.
   * - R4
     - 0.2 V over rsil alone spans 2.03 to 1; with supply and capacitance some 2.5 to 1 against 1.86.
     - high
     - PTAT share in IREF; ring inverters at L = 0.17 um; stage load written as gate, drain and wire shares.
     - ``freq_corners``, ``freq_typ``, ``freq_typ_mismatch``; crossed corners in ``make corners``.
   * - R5
     - 50 pF of MOS decoupling leaks past 2 uA at ff_hot and resonates on the clock at 1 nH.
     - high
     - 141 pF of MIM, two damped branches of rppd; no MOS decoupling on the rails.
     - ``pdn``: rows ``pdn_rails_q``, ``pdn_rails_f``; ``rail_bounce``; ``pd_current``.
   * - R6
     - At 100 uA the bias alone took 330 uW and the whole passed 800 uW.
     - medium
     - I_REF = 50 uA; R_SET drawn at W = 2 um; leg currents beside their devices.
     - ``power_run``; ``wake`` prints ``bias_uw``.
   * - R7
     - The bias alone used the whole -90 dBc/Hz; with the ring, -88.8 dBc/Hz.
     - medium
     - RC filters under 100 kHz; gm/I of the current-setting devices at most 8 /V.
     - ``model`` prints the estimate from ``.noise`` with its bias and ring parts (stretch row
       ``phase_noise_1mhz``); rows ``filter_corner`` and ``bias_gmi`` (``pdpulse``).
   * - R8
     - PD falling with EN high counted edges on a bias still rising.
     - high
     - BIAS_OK from the mirror after its timer; the gate sets RUN only with BIAS_OK.
     - ``startup``: rows ``startup_settle``, ``startup_no_early_pulse``.
   * - R9
     - A tie pin open at the board forward-biases the sources into their wells.
     - high
     - Clamps from VDD to VNW and from VSUB to VSS in goltick_buffer, off within 0.3 V.
     - ``tiefault``: the tie's board joint opens in the run, and a dc continuation gives the open tie's own level;
       row ``tiefault_forward``.
   * - S1
     - Sources against their separately pinned ties resonate near 2 GHz, Q 5 to 9.
     - medium
     - No damper without a path to the sources is possible (F10); the effect on the period is bounded instead.
     - ``bounce_fstep``: the clock stepped by VREF, harmonics across 0.7 to 2.4 GHz.
   * - S2
     - The settled window ends long before the bias filters settle; the ring's start kicked PBIAS by 1.4 mV.
     - high
     - Filter capacitors 3.75 times larger; the benches print the bias change still to come.
     - Rows ``wake_bias_lag``, ``bounce_lag``.
   * - S3
     - Flops powering up set could pass an unsettled clock.
     - high
     - BIAS_OK low clears RUN, CLK_EN, the counter and any PD request.
     - ``powerup_ramp``; the gate's cocotb bench (``gate_tb``) powers up with every flop set.
   * - F1
     - A 5 ns PD pulse left the timer charged: BIAS_OK came back at once, the clock ran 28 % slow, then a 49 % runt.
     - high
     - SLEEP resets the timer completely; a latch holds BIAS_OK low until the timer has rerun.
     - ``pdpulse`` (bias blocks behind the gate's request path, 0.2 to 20 ns, every corner at both supplies);
       ``startup`` with a 5 ns PD pulse:
       rows ``pd_restart_settle``, ``pd_restart_no_early_pulse``, ``pd_restart_time``.
   * - F2
     - Each fF of wire per ring node moves f by about 6 %; the schematic guessed 1 fF.
     - high
     - Wire from the planned folded row (2 fF, 11 % of the node); tt re-centred with it. The drawn row extracted
       6.2 to 6.6 fF a node, then 4.0 to 4.7 fF once redrawn; goltick.toml now takes the drawn ring and buffer,
       their schematics carry no wire estimate, and the ring is re-centred on its extraction (3.42/1.71 um).
     - ``ringload`` prints the gate and drain shares; ``freq_typ`` and every whole-circuit row on the extracted
       ring and buffer; ``ring.toml`` on the extracted ring alone.
   * - F3
     - The RC dampers from source to tie cut the ties' isolation to 4.2 dB at 10 nH.
     - high
     - Dampers removed; only junctions and the R9 clamps join a tie to a source.
     - ``pdn``: row ``pdn_tie_isolation``, powered down and running; planted fault ``tie_dampers``.
   * - F4
     - Not a fault: the bias filter's noise, recomputed, lies inside its budget.
     - none
     - None needed.
     - ``model``: ``pn_bias_estimate_1mhz_dbc`` from ``.noise`` of the bias blocks.
   * - F5
     - ``tie_gain_10nh`` was read below the run's numerical floor.
     - medium
     - A gain is read only where both disturbances exceed ten floors; the bench now runs the extracted ring and
       buffer on their substrate networks.
     - ``lsweep`` prints the floor beside each figure; doc/lsweep.csv from ``make lsweep``.
   * - F6
     - EN, PD and VREF came from ideal sources.
     - low
     - EN and PD through a kit sg13g2_buf_1; VREF through 1 kohm with 2 pF at the pin.
     - Every bench deck.
   * - F7
     - The whole sign-off took 216 CPU-minutes, too long for a 2-core host.
     - medium
     - Filter bypass until BIAS_OK; short 1.2 V wake runs; 10 nH alone of ``lsweep`` in CI; bench step limits
       only where the ring runs or the bias switches, and runs that end a few edges past the last cycle read.
     - ``/usr/bin/time`` of ``make test``, in the README: 164 CPU-minutes and 23.2 minutes in the clean-clone run
       of 92448ed.
   * - F8
     - Gate leakage of the MOS filter capacitors through the filter resistors drifted the period by up to 2 %.
     - high
     - Leakage times resistance under 0.6 mV at ff_hot; no bench's initial condition holds the bypass.
     - ``startup``: row ``startup_drift``.
   * - F9
     - The plan's CPU budget did not add up to its cuts.
     - medium
     - A budget table of runs and minutes, capped at 180 CPU-minutes; the gate's 28 delay cells replaced by one
       RC delay cell, and startup's and lsweep's spans cut. The clean-clone run of 16acbe8 still took 202
       CPU-minutes and 32 minutes on 8 cores; the step limits and run lengths of the failure notes brought the run
       of 92448ed to 164 and 23.2.
     - ``/usr/bin/time`` of ``make test``, in the README.
   * - F10
     - No damper reaches Q 2 on the ties' mode without a path to the sources.
     - medium
     - Row ``pdn_ties_q`` retired, as the specification forbids such a path; the mode is left to the package.
       The clean-clone run of 76369a3 showed its cost: the undamped ties pulled the bias while the clock ran
       (bounce 32.5 ps at ss -40 C 1.08 V, bias lag up to 25 %). Fix: the bias devices and the ring sit on
       local tie nets behind 5 kohm rppd (in goltick_vtoi, goltick_mirror and goltick_ties), which follow
       their own sources above the package resonance; no path joins a tie to a source. The schematic has no
       n-well-to-substrate junction, so the substrate network is to confirm the effect. Attempts and figures
       in the failure notes.
     - ``bounce_fstep``; ``bounce_2nh``; ``wake_bias_lag``; ``pdn_tie_isolation`` with the clamps in place.
   * - F11
     - An ideal twin in the same deck solves at the same time points, so its floor reads zero.
     - medium
     - The floor copy's EN lies 0.37 of a period later.
     - ``lsweep``.
   * - F12
     - PD 260 ps into a high phase cut it to 79 %; PD before a rise let a 10 to 24 % runt out.
     - high
     - PD is taken like EN falling; the gate's SLEEP powers the bias and ring down once CLK_EN is low.
     - ``pdstop`` (PD of 0.2 to 20 ns at four phases): rows ``pd_stop_pulse``, ``pd_out_low``; the gate's cocotb
       bench (``gate_tb``) holds PD from 20 phases at 500 and 350 MHz.
   * - F13
     - At a 0.1 ns step the settled period scatters 1 %, so ``startup_settle`` measured the step.
     - medium
     - 20 ps steps while the ring runs; a coarse step only while it is parked.
     - Rows ``wake_floor``, ``bounce_floor``, ``startup_floor``; ``lsweep`` prints its own floor.
   * - F14
     - On a slow supply ramp BIAS_OK rises before VDD reaches 1.08 V; with EN high the first clocks run long.
     - low
     - Datasheet and README: hold PD high, or EN low, until the supply is up.
     - None: documents only, no run.
   * - G1
     - The period model could not miss: sigma was set at each corner from that corner's measured stage delay, so
       the prediction returned the measurement; with sigma held at tt the block figures gave -23.5 % at ss_cold.
     - high
     - The model's constants are fitted at tt alone; every other corner is predicted from its own block figures;
       the stage's measured delay is printed as a diagnostic only.
     - ``model`` at every corner (``model_period``, pending at 3.14 % at ss_cold after three recorded attempts);
       tests/test_model.py: the slew term doubles with C and with 1 / I.
   * - G2
     - The substrate network had no bulk, so current under the buffer gave 0 V under the ring.
     - high
     - Each region's epi resistance in series with its own spreading resistance into one shared bulk node, and
       lateral paths between cells.
     - Pending: ``substrate_bulk``.
   * - G3
     - The 5 kohm local ties isolate only in the schematic: the bodies share one epi and the local wells have
       junctions to it.
     - high
     - The bounce benches run the drawn cells on the substrate network with every well's junction.
     - Pending: ``substrate_bulk``.
   * - G4
     - The bounce and wake windows are read while the bias filters still move; ``bounce_lag`` owes more than the
       shift reported.
     - high
     - The bounce figure as the shift plus the lag still owed, and a long run past five filter time constants.
     - Pending: ``bounce_settled``; ``goltick:spec:bounce_lag`` stays pending without out_of_reach.
   * - G5
     - ``stab`` ran on a stand-in load, and the probe sat in the product netlist as ideal sources.
     - high
     - The bench runs the real V-to-I and mirror with the ring's starvers as load, bypass closed and open, and
       writes its own probed copy of the V-to-I. The probe could not leave the product yet: without it the
       whole circuit's operating points fell into other states.
     - ``stab`` at every corner, both bypass states (``stab_pm``); pending: ``stab_probe``.
   * - G6
     - tt sat too low for its mismatch: the low 3-sigma point near 453 MHz, and 462 MHz at 1.08 V.
     - medium
     - Re-centre at 500 MHz with four times the current-setting area; headroom at 1.08 V.
     - Pending: ``recentre_500``.
   * - G7
     - Nothing checked the bias path's headroom; XNS sat 4 mV inside triode at ss 95 C 1.08 V.
     - medium
     - A headroom row on the real V-to-I, mirror and starvers. XNS degenerated and the NBIAS leg level-shifted met
       it in the bias blocks but broke ``startup_drift`` and bounce's operating points, so both were taken out.
     - ``stab``: row ``bias_headroom`` at every corner and both supplies; pending (``goltick:spec:bias_headroom``).
   * - G8
     - The schematic blocks and the inter-block nets carried no wire loads.
     - medium
     - Estimated wire capacitors (the kit's cparasitic) from the planned placement on every inter-block net and
       every schematic node, each with its length and layer beside it. Built (089f74a and the helper-bias branch),
       then taken out: they moved ``startup_drift`` from 0.490 to 0.56 and 0.91 % at tt.
     - Pending: ``wire_estimates``; the drift needs margin first.
   * - G9
     - The MIM capacitors take 0.138 mm2, the buffer 455 x 255 um.
     - low
     - Print each drawn cell's area and the IP's; size the decoupling to its rows.
     - Pending: ``area``.
   * - G10
     - The LU.b check grew ties as squares, so an N+ area 26 um away on the diagonal passed.
     - medium
     - Octagonal growth in 0.5 um steps, as the kit's deck does.
     - tests/test_rules.py: the diagonal case and an area across the 20 um line.
   * - G11
     - The lateral width counted the device's width once per tie piece.
     - medium
     - Merge each tie region before the width is taken.
     - Pending: ``substrate_bulk``.
   * - G12
     - Figures that take a worst or a ratio had no tests; a changed report read as 0 violations.
     - medium
     - Known-answer tests with unequal values in both orders; a missing or garbled report fails.
     - ``make measure-test``: tie_gain, split's lag, the model table's worst corner, gate_flow's readers.
   * - G13
     - CI installed with pip into the system Python, which Debian's own refuses.
     - medium
     - A virtual environment under build/.
     - ``.ci/run`` with Debian's python3 first on PATH.
   * - G14
     - The circuit fault meant to move the model patched a block the model leaves out.
     - medium
     - A circuit fault in a block the model simulates, under which the model's prediction moves too.
     - Planted fault ``rset_length`` (R_SET 302.2 um), caught by ``model_freq`` at ss_cold (324.9 MHz); the model's
       period moves with it, 2078.0 to 2333.3 ps at tt, against 2367.7 ps on transistors.
   * - T1
     - The trim range was set in current, but f follows the current less than one for one.
     - high
     - The range is bounded in frequency at every corner and both supplies.
     - Pending: ``goltick_trim``.
   * - T2
     - Two of the three DAC candidates leave no headroom at ss_cold 1.08 V.
     - high
     - The DAC acts on the ratio from the reference to the starvers.
     - Pending: ``goltick_trim``; the headroom row at the lowest and top codes.
   * - T3
     - The slow corner's timing ignores the faster codes.
     - medium
     - Each flow corner timed at the fastest frequency any code gives there.
     - Pending: ``goltick_lock``.
   * - T4
     - The lock's 1 % left out the shift from search to running.
     - high
     - Steps at most 0.75 % of f, an edge at most 0.2 %, the shift measured and budgeted.
     - Pending: ``trim_freq``.
   * - T5
     - The CPU budget could not hold the new benches.
     - medium
     - Budget lines first; the counter's clock gated off outside a search.
     - Pending: ``goltick_lock``.
