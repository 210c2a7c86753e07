# Goltick review table

Each finding of the plan's design review (R1 to R9) and of the second review of the plan (cases 1 to 3), with the
test or run that shows it, or the pending row that keeps it open. "Run" names a sign-off bench and the corner it
ran at; the README's results table names the whole run whose figures it shows.

| # | Finding | What answers it | Test or run that shows it | State |
|---|---|---|---|---|
| R1 | The gate's output was named `release`, a keyword | Outputs `run` and `clk_en` | `make test` builds the gate first: `verilator --lint-only -Wall`, `iverilog -g2012` and Yosys `read_slang` on rtl/goltick_gate.sv, then the netlister; sign-off's rebuilt check compares the committed netlist with that build | shown in CI |
| R2 | A stop could pass a short or runt pulse | The gate: RUN cleared on a rising CLK edge with EN low, CLK_EN falls on the next falling edge; stage 1 a NAND of RUN | bench `wake`: seven EN stops at stepped phases; row `stop_pulse` (narrowest CLK_OUT high pulse at least 90 % of the settled half-period) at every corner and both supplies; row `first_out_edge` (the ninth CLK edge is the first out) | met on the schematic |
| R3 | The gate ran without supply, power or leakage | Every transistor bench simulates the gate's Yosys netlist over the kit's cell SPICE (leaf cell `goltick_gate`) | benches `wake` (power_run), `bounce`, `pd` (pd_current) all instantiate the top, which holds `goltick_gate` | shown in every run |
| R4 | The frequency spread could not fit 350 to 650 MHz | PTAT share summed into IREF (goltick_vtoi); ring inverters at L = 0.17 um, where the MOS corners move the delay least | row `freq_corners` over all ten corner-supply runs; `freq_typ_mismatch` (10 fixed seeds) | met on the schematic; crossed corners pending |
| R4 | rsil and MOS corners vary apart in silicon | A configuration of crossed corners in `make corners` | none yet | pending: `crossed_corners` |
| R5 | The decoupling leaked and resonated | 141 pF of MIM between VDD and VSS, two damped branches (55.8 pF behind 6 ohm, 84.3 pF behind 30 ohm, rppd) and 1.4 pF direct, in goltick_buffer; MOS capacitors only on PBIAS and NBIAS | bench `pdn` (1, 2, 5, 10 nH): rows `pdn_rails_q` (Q at most 2), `pdn_rails_f` (resonance below 360 MHz from 2 nH up); `pd_current`; `rail_bounce` (on-chip VDD-VSS at most 60 mV peak to peak at 2 nH); `lsweep` from 1 nH | met on the schematic |
| R6 | The bias budget held only at the bottom of the current range | I_REF = 50 uA; R_SET rsil at W = 2 um; each leg's current listed at the top of each block file | bench `wake`: `power_run`, with `bias_uw` and `bias_share_pct` beside it | met on the schematic |
| R7 | The phase-noise budget did not add up | RC filters at 69 to 79 kHz on PBIAS and NBIAS; gm/I of current-setting devices at most 8 /V (block headers) | the model and its noise estimate are not built | pending: `model` (rows model_period and phase_noise_1mhz) |
| R8 | Leaving power-down with EN high counted edges before the bias started | BIAS_OK from goltick_mirror, at least five filter time constants after the bias current is up; the gate sets RUN only with BIAS_OK | bench `startup` at every corner: `t_bias_ok_us`; rows `startup_settle` (period within 2 % from the tenth cycle after BIAS_OK) and `startup_no_early_pulse` | met on the schematic |
| R9 | Nothing bounded the tie pins against the source pins | Clamps within +-0.3 V in goltick_buffer; `tiefault` | none yet | pending: `tie_clamps`, `tiefault` |
| 2nd-1 | Sources resonate against their separately pinned ties near 2 GHz | Series RC dampers VDD-VNW and VSS-VSUB (16.3 pF behind 35 ohm each) in goltick_buffer | bench `pdn`, ties mode: row `pdn_ties_q` (Q at most 2 from 1 to 10 nH) | met on the schematic; the frequency step of `bounce` pending: `bounce_fstep` |
| 2nd-2 | The settled window ends before the bias filters settle | Each bench measures what the filters still owe: the change of the gap between each filtered bias node and its unfiltered source, from before EN to the window; filter capacitors made 3.75 times larger so the ring's start kicks them less | bench `wake`: row `wake_bias_lag` (at most 0.5 % at gm/I 8 /V); bench `bounce`: row `bounce_lag` (at most 5 ps) | see the README's table |
| 2nd-3 | Power-up with PD low could send an unsettled clock out | The gate clears RUN, CLK_EN and the counter asynchronously whenever PD is high or BIAS_OK is low | every bench that starts running holds BIAS_OK low in its operating point, which clears the gate (wake, bounce, pd, lsweep); the supply ramp with the flops set is not built | pending: `powerup_ramp` |
