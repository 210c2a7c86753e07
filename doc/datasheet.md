# Goltick datasheet

Goltick is a duty-cycled 500 MHz clock source in IHP SG13G2 with 1.2 V sg13_lv MOS. A five-stage
current-starved ring oscillator, biased from a VREF-over-resistor reference with a PTAT share, wakes on EN to a
clock that holds its period within 2 % from its tenth cycle, and holds its period while its own output buffer
bounces the package supply. Every well and substrate tie of the analog blocks runs to its own pin.

## Pins

| Pin | Direction | Use | Level |
|---|---|---|---|
| VDD | supply | Sources of every block | 1.08 to 1.32 V |
| VSS | supply | Sources of every block | 0 V |
| VNW | tie | Every n-well tie of the analog blocks | VDD's board net |
| VSUB | tie | Every substrate tie and resistor body | VSS's board net |
| VREF | input | Sets the bias current, one op-amp gate | 0.2 V nominal, 1 kohm source |
| EN | input | 1 runs the clock | CMOS |
| PD | input | 1 powers down; overrides EN | CMOS |
| CLK_OUT | output | The clock, rail to rail | into 200 fF |

VNW and VSUB must come from the same board nets as VDD and VSS, on pins of their own. The gate's kit cells tie
their wells to VDD and VSS.

## Modes

| PD | EN | BIAS_OK | Bias | Ring | CLK_OUT |
|---|---|---|---|---|---|
| 1 | any | low | off once SLEEP rises | parked and clamped | ends its high pulse whole, then low |
| 0 | any | low | starting, filters bypassed | parked | low |
| 0 | 0 | high | on | parked after its last whole pulse | low |
| 0 | 1 | high | on | running | the clock from the ninth rising edge of the ring |

A PD edge of any width is held as a request; BIAS_OK then stays low until its timer has run its whole delay again.
EN falling ends the clock after its last whole pulse; EN rising with the bias on gives the clock from the ninth
edge.

## Electrical characteristics

Every row of the specification and of the project's own, from the sign-off report of the clean-clone run of
92448ed. "Extracted ring and buffer" means the whole circuit with those two cells from their layout and the other
blocks from their schematics; "where" names the corner and supply of the worst figure. bounce_lag, the one missed
row, is out of reach after three recorded attempts (doc/attempts) and stays on the pending list with its best
figure, 5.98 ps (clean-clone run of f5f973c).

| Row | Limit | Worst | Where | From | Status |
|---|---|---|---|---|---|
| freq_typ | at least 460 and at most 540 MHz | 481.217 MHz | tt | extracted ring and buffer | met |
| freq_typ_mismatch | at least 460 and at most 540 MHz | 465.793 MHz | tt sample 7 | extracted ring and buffer | met |
| freq_corners | at least 350 and at most 650 MHz | 379.955 MHz | ss_cold 1.08 | extracted ring and buffer | met |
| wake_cycle10 | at most 2 % | 0.11785 % | ff_cold 1.08 | extracted ring and buffer | met |
| bounce_2nh | at most 20 ps | 1.35027 ps | ss_cold 1.08 | extracted ring and buffer | met |
| power_run | at most 800 uW | 584.628 uW | tt | extracted ring and buffer | met |
| pd_current | at most 2 uA | 0.7668276 uA | ff_hot | extracted ring and buffer | met |
| model_period | at most 3 % | 3.14965 % | ss_cold | model against the whole circuit (run of be92866) | missed, pending |
| stab_pm | at least 60 deg | 73.9306 deg | ff_hot | V-to-I and mirror schematics, drawn ring (run of be92866) | met |
| startup_settle | at most 2 % | 0.121996 % | ff_cold | extracted ring and buffer | met |
| gate_tb_failures | at most 0 | 0 | tt | RTL | met |
| gate_reset_unknowns | at most 0 | 0 | tt | RTL | met |
| gate_slack | at least 0 ns | 0.0881 ns | tt | routed gate | met |
| gate_violations | at most 0 | 0 | tt | routed gate | met |
| stop_pulse | at least 90 % | 93.3828 % | ss_cold 1.32 | extracted ring and buffer | met |
| first_out_edge | at least 9 and at most 9 edge | 9 edge | tt 1.08 | extracted ring and buffer | met |
| wake_bias_lag | at most 0.5 % | 0.301133 % | ff_cold 1.32 | extracted ring and buffer | met |
| rail_bounce | at most 60 mV | 22.975 mV | ff_cold 1.32 | extracted ring and buffer | met |
| bounce_lag | at most 5 ps | 6.42576 ps | ff_cold 1.32 | extracted ring and buffer | missed, pending |
| pdn_rails_q | at most 2 | 1.37925 | ff_hot | extracted ring and buffer | met |
| pdn_rails_f | at most 360 MHz | 323.594 MHz | ff_cold | extracted ring and buffer | met |
| pdn_tie_isolation | at least 10 dB | 14.5086 dB | ff_hot | extracted ring and buffer | met |
| tiefault_forward | at most 400 mV | 176.783 mV | ff_cold | extracted ring and buffer | met |
| startup_no_early_pulse | at most 0 pulses | 0 pulses | tt | extracted ring and buffer | met |
| wake_floor | at most 0.2 % | 0.114621 % | ss_cold 1.32 | extracted ring and buffer | met |
| bounce_floor | at most 2 ps | 1.58873 ps | ss_cold 1.32 | extracted ring and buffer | met |
| bounce_fstep | at most 20 ps | 6.7044 ps | tt vref=0.056 | extracted ring and buffer | met |
| startup_floor | at most 0.2 % | 0.0740077 % | ff_hot | extracted ring and buffer | met |
| startup_drift | at most 0.5 % | 0.490079 % | tt | extracted ring and buffer | met |
| pd_stop_pulse | at least 90 % | 95.2912 % | ff_cold | extracted ring and buffer | met |
| pd_out_low | at most 2 periods | 1.80461 periods | ss_hot | extracted ring and buffer | met |
| powerup_flops_set | at least 7 flops | 7 flops | tt | extracted ring and buffer | met |
| powerup_no_early_pulse | at most 0 pulses | 0 pulses | tt | extracted ring and buffer | met |
| powerup_first_out_edge | at least 9 and at most 9 edge | 9 edge | tt | extracted ring and buffer | met |
| powerup_settle | at most 2 % | 0.133526 % | ff_hot | extracted ring and buffer | met |
| pd_restart_settle | at most 2 % | 0.0651919 % | tt pdpulse=1 | extracted ring and buffer | met |
| pd_restart_no_early_pulse | at most 0 pulses | 0 pulses | tt pdpulse=1 | extracted ring and buffer | met |
| pd_restart_time | at most 5 us | 2.02338 us | tt pdpulse=1 | extracted ring and buffer | met |
| bias_op_running | at least 0.9 | 0.9999981 | ff_hot 1.08 | bias schematics, drawn ring | met |
| pdpulse_bias_ok_fell | at least 4 pulses | 4 pulses | tt 1.08 | bias schematics, drawn ring | met |
| pdpulse_timer_reset | at most 5 mV | 0.441443 mV | ff_cold 1.32 | bias schematics, drawn ring | met |
| pdpulse_rerun_share | at least 0.9 | 0.982669 | ss_hot 1.08 | bias schematics, drawn ring | met |
| pdpulse_bias_ok_time | at most 5 us | 2.98064 us | ss_hot 1.32 | bias schematics, drawn ring | met |
| pdpulse_settled_at_ok | at most 0.1 mV | 0.0401055 mV | ss_cold 1.08 | bias schematics, drawn ring | met |
| pdpulse_bypass_step | at most 50 uV | 13.0649 uV | ff_cold 1.08 | bias schematics, drawn ring | met |
| filter_leak_gap | at most 0.6 mV | 0.148871 mV | ff_hot 1.32 | bias schematics, drawn ring | met |
| filter_corner | at most 100 kHz | 82.62635 kHz | ff_cold 1.32 | bias schematics, drawn ring | met |
| bias_gmi | at most 8 /V | 7.785898 /V | ss_cold 1.08 | bias schematics, drawn ring | met |
| bias_headroom | at least 50 mV | -39.112 mV | ff_hot 1.08 | bias schematics, drawn ring (run of be92866) | missed, pending |
| vtoi_gmi | at most 8 /V | 7.90725 /V | ss_cold 1.08 | V-to-I schematic (run of be92866) | met |
| model_freq | 350 to 650 MHz | 379.936 MHz | ss_cold | whole circuit, model bench (run of be92866) | met |

## Clock figures

From the clean-clone run of 92448ed (scripts/datasheet_figures.py), all on the extracted ring and buffer with
2 nH package pins, except the VREF steps, read on the bounce bench's ideal-pin copy.

Frequency against supply, as pushing (relative change of f over relative change of VDD from 1.08 to 1.32 V):

| Corner | f at 1.08 V, MHz | f at 1.32 V, MHz | Pushing, %/% |
|---|---|---|---|
| tt | 462.3 | 474.7 | +0.13 |
| ss_cold | 380.0 | 412.6 | +0.41 |
| ss_hot | 388.5 | 422.5 | +0.42 |
| ff_cold | 564.3 | 555.6 | -0.08 |
| ff_hot | 554.3 | 544.4 | -0.09 |

Frequency against temperature, from -40 to 95 C at each process corner's supply:

| Process, supply | f at -40 C, MHz | f at 95 C, MHz | Drift, ppm/K |
|---|---|---|---|
| ss, 1.08 V | 380.0 | 388.5 | +164 |
| ss, 1.32 V | 412.6 | 422.5 | +174 |
| ff, 1.08 V | 564.3 | 554.3 | -132 |
| ff, 1.32 V | 555.6 | 544.4 | -151 |

Frequency against VREF at tt (the bias saturates near 77 uA above about 0.43 V):

| VREF, V | f at tt, 1.2 V, ideal pins, MHz |
|---|---|
| 0.056 | 342.2 |
| 0.15 | 436.1 |
| 0.27 | 536.3 |
| 0.4 | 622.6 |

Duty cycle, over the last ten periods of the first run of the clock:

| Corner, supply | Duty cycle of CLK_OUT, % | EN to the first CLK_OUT rise, ns |
|---|---|---|
| tt, 1.08 V | 49.8 | 19.5 |
| tt, 1.20 V | 49.0 | 18.6 |
| tt, 1.32 V | 48.7 | 18.7 |
| ss_cold, 1.08 V | 49.8 | 23.7 |
| ss_cold, 1.32 V | 48.3 | 21.5 |
| ss_hot, 1.08 V | 49.5 | 23.2 |
| ss_hot, 1.32 V | 48.7 | 21.1 |
| ff_cold, 1.08 V | 49.9 | 15.9 |
| ff_cold, 1.32 V | 49.1 | 15.9 |
| ff_hot, 1.08 V | 49.8 | 16.2 |
| ff_hot, 1.32 V | 49.4 | 16.3 |

## Start-up, wake and power-down exit

The wake: CLK_OUT's first edge is the ring's ninth (row first_out_edge), 15.9 to 23.7 ns after EN at the
corners (table above), and the period is within 0.118 % of settled from the tenth cycle (row wake_cycle10).
The bias start and the power-down exit, startup bench (PD falling with EN high; the drift is the filters' gap
change from BIAS_OK to five time constants later, as period error):

| Corner | PD falling to BIAS_OK, us | Drift after BIAS_OK, % |
|---|---|---|
| tt | 1.98 | 0.490 |
| ss_cold | 2.48 | 0.359 |
| ss_hot | 2.62 | 0.227 |
| ff_cold | 1.38 | 0.434 |
| ff_hot | 1.60 | 0.413 |

BIAS_OK's timer starts once the bias runs, which on a slow supply ramp is before VDD reaches 1.08 V. With EN high
the clock then starts on the rising supply and holds its rows only once VDD is within range, so hold PD high, or
EN low, until the supply is up.

After a 5 ns PD pulse the whole circuit restarts with BIAS_OK 2.02 us after PD falls and settles within 0.065 %
(rows pd_restart_*). A PD pulse of any width from 0.2 ns is held by the gate and reruns the bias timer whole.

## Period model and jitter estimate

The model (model/, `make model`) is T = kappa 2 N t_d with t_d = t_e + sigma (C V_sw / 2) (1 / I_p + 1 / I_n) / 2.
t_e is one stage's own delay on the ring's edge, read with its starvers' drain nodes held at the rails; I_p and
I_n are the starved currents at mid-swing, set by VREF over R_SET plus the PTAT share and the mirror; C and V_sw
come from a parked stage forced through its swing. All of them are block simulations at the corner. sigma (the
share of the slew that the starvers add, 0.246) and kappa (the whole circuit against the ring alone, 0.994) are
fitted at tt alone (model/fitted.json). Against the whole circuit, clean-clone run of be92866:

| Corner | Transistors, ps | Model, ps | Error, % | Phase noise at 1 MHz, dBc/Hz (estimate) | Bias part | Ring part | Accumulated jitter over 1 us, ps (estimate) |
|---|---|---|---|---|---|---|---|
| tt | 2078.0 | 2078.0 | +0.00 (fitted) | -94.9 | -106.5 | -95.2 | 37.6 |
| ss_cold | 2632.0 | 2549.1 | -3.15 | -96.6 | -109.5 | -96.8 | 39.1 |
| ss_hot | 2574.0 | 2511.4 | -2.43 | -95.8 | -110.1 | -96.0 | 41.5 |
| ff_cold | 1799.3 | 1743.8 | -3.08 | -94.9 | -104.3 | -95.4 | 32.5 |
| ff_hot | 1836.6 | 1808.8 | -1.51 | -94.3 | -104.6 | -94.8 | 35.2 |

Every corner runs 1 to 3 % slower than the model predicts, so model_period stays pending after three recorded
attempts at the missing term (doc/attempts). The phase noise and jitter are estimates from .noise of the bias
and of one stage at mid-swing, not a periodic noise analysis.

## Supply bounce: the split and the package sweep

`make split` (doc/split.csv, generated, on 6556319) runs one IP on 2 nH package rails, then with its ties on
quiet rails (the source-supply share), then with its sources on quiet rails (the bulk-coupled share), on the
extracted ring and buffer with their substrate networks, at tt. A share is read only above ten times the floor
(a second ideal copy started 0.37 of a period later) and above what the bias filters still owe:

| case | rails | period_ps | disturbance_ps | floor_ps | lag_shift_ps | read |
|---|---|---|---|---|---|---|
| ideal | every rail quiet | 2056.7041 |  | 0.0460 |  |  |
| package | everything on 2 nH package rails | 2056.3619 | 0.3422 | 0.0460 | 0.4294 | no |
| quiet_ties | ties on quiet rails: the source-supply share | 2055.9381 | 0.7661 | 0.0460 | 0.2740 | yes |
| quiet_sources | sources on quiet rails: the bulk-coupled share | 2056.5935 | 0.1106 | 0.0460 | 0.0019 | no |

`make lsweep` (doc/lsweep.csv, generated, on 577baa8) compares separate ties with ties strapped to their sources
from 1 to 10 nH, on the same netlists:

| l_nh | period_ideal_ps | period_separate_ps | period_strapped_ps | shift_separate_ps | shift_strapped_ps | floor_ps | tie_gain_db |
|---|---|---|---|---|---|---|---|
| 1 | 2056.5031 | 2054.1085 | 2056.8080 | 2.3946 | 0.3049 | 0.1149 | below ten floors |
| 2 | 2056.6836 | 2056.4500 | 2056.9338 | 0.2336 | 0.2502 | 0.0468 | below ten floors |
| 3 | 2056.5781 | 2056.2289 | 2056.8753 | 0.3492 | 0.2972 | 0.1148 | below ten floors |
| 5 | 2056.7230 | 2056.4706 | 2056.9843 | 0.2524 | 0.2613 | 0.0009 | 0.30 |
| 7 | 2056.7182 | 2056.6085 | 2056.9871 | 0.1097 | 0.2689 | 0.0118 | below ten floors |
| 10 | 2056.6787 | 2056.5202 | 2056.9599 | 0.1585 | 0.2811 | 0.0603 | below ten floors |

Only the source-supply share is readable; the whole disturbance on package rails, 0.34 ps, is small against the
20 ps row bounce_2nh. Separate ties disturb more than strapped ones at 1 nH; elsewhere both lie near the floor,
so the stretch row tie_gain_10nh is not read.

## From a heavily doped 0.35 um substrate to SG13G2

The thesis that Goltick's buffer comes from, *Contributions to Substrate Noise due to Supply Coupling and Pin
Parasitics*, worked on a heavily doped substrate: a thin, high-resistivity epitaxial layer on a bulk of about
1 mohm cm (its section 2.4.1). There the bulk is one node, every substrate contact reaches it through a few ohms
of epi, and a separate bulk pin mostly moves that one node against the sources. SG13G2 is lightly doped: 3.75 um
of 20 ohm cm epi on 50 ohm cm bulk (*SG13G2 Process Specification*, figure 1.1.2 and section 2.13).

On SG13G2 the picture turns over. The lumped network of the drawn cells (`make substrate`, after the thesis's
equations 3.1 to 3.4, run on 3417325) puts each NMOS area of the ring 6.5 to
14.4 kohm from its VSUB tie, and each of the buffer 4.3 to 11.6 kohm; the n-wells are 9.7 ohm (ring) and 15.3 ohm
(buffer) from VNW. A substrate tie now holds only the bulk right beside it, and the deep bulk under the epi is a
node of its own a few kohm away, not a common backplane. What follows from this project's figures:

- The ties can be isolated from the sources at all: VSUB from VSS and VNW from VDD by at least 14.5 dB at 500 MHz
  on the drawn buffer (row pdn_tie_isolation, clean-clone run of 92448ed; 31 dB on its schematic), where on a
  heavily doped substrate the bulk would join them through a few ohms.
- Isolated ties have a package resonance of their own, which the sources' decoupling does not damp (review F10).
  The bias devices and the ring therefore sit on local ties behind 5 kohm, so that their bodies follow their own
  sources above that resonance; this took bounce_2nh from 32.5 ps to 3.3 ps (failure notes, the ties' ringing).
- The bulk-coupled share of the period disturbance (sources on quiet rails) is the smallest of the split, and
  separate ties gain little over strapped ones at 10 nH (the lsweep table): with kohm between a device and its
  tie, the ties' bounce reaches the devices weakly, so the separate bulk pin of the thesis buys less here than
  on its 0.35 um substrate, where the bulk node carried the whole bounce to every device.

## Figures

Each figure is made by `make plots` (scripts/plots.py) from the run named in its footer.

| Figure | Shows |
|---|---|
| ![wake](wake.png) | EN to a settled CLK_OUT at tt, and the period of each cycle after EN |
| ![frequency](freq_corners.png) | Frequency against supply at every corner |
| ![lsweep](lsweep.png) | Period disturbance against pin inductance, separate against strapped ties |
| ![pdn](pdn.png) | Impedance of the rails and of the ties against frequency at 1 to 10 nH pins |
| ![ring](layout_ring.png) | The drawn ring |
| ![buffer](layout_buffer.png) | The drawn buffer |
