# bounce_lag, attempt 3: VREF filtered to the local VSS

VREF comes from the board's ground while FB sits on R_SET to the chip's VSS, so the ground bounce stood between
the op-amp's input gates and rectified into I_REF while the buffer switched. VREF now reaches its input device
through a 2 MHz rppd and MIM filter to the local VSS (goltick_vtoi, commit 5c6a4cf). On the wake bench at ff
-40 C 1.32 V the raw IREF moved 0.6 mV instead of 1.8 mV over 130 ns of clock (bench run).

| Run | Worst bounce_lag | Where |
|---|---|---|
| clean-clone run of f5f973c | 5.98 ps | ff -40 C 1.32 V |
| clean-clone run of 577baa8 | 6.43 ps | ff -40 C 1.32 V |

What is left is I_REF moving with the 23 mV of rail bounce at 1.32 V, since the bias blocks share the buffer's
pins. Goltick has no pin of its own for the bias, and an RC supply filter for the bias blocks alone would put
the same bounce on the starvers' V_SG, as PBIAS's capacitor returns to the ring's VDD.
