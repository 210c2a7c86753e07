# bounce_lag, attempt 1: local ties

Without the source-to-tie dampers the ties ring at their package resonance while the buffer switches, and the
ringing reached the bias through the bias devices' bodies. The bias devices and the ring were moved onto local
ties behind 5 kohm rppd each (goltick_ties, and the local ties in goltick_mirror and goltick_vtoi), so that their
bodies follow their own sources above the resonance.

| Run | Worst bounce_lag | Where |
|---|---|---|
| clean-clone run of 76369a3, before | 436 ps | ff -40 C 1.32 V |
| clean-clone run of 16acbe8, after | 24.1 ps | ss -40 C 1.32 V |

The limit is 5 ps. What remained was the ring's start kicking the filtered bias differently in the package and
ideal-pin copies.
