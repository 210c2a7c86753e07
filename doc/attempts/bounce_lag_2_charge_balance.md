# bounce_lag, attempt 2: charge balance

The starvers leave triode for saturation as the ring starts and give their channel charge to the filtered PBIAS
and NBIAS. goltick_balance (commit 5c6a4cf) adds a long dummy on each bias whose drain RUN moves the other way,
a third of the starvers' W x L at about a fortieth of a starver's current. On the wake bench at tt (bench runs of
e8c74da) the bias change still to come fell from 0.43 % to 0.085 %.

The same commit carried attempt 3, so bounce_lag was measured on both together: 5.98 ps at ff -40 C 1.32 V in
the clean-clone run of f5f973c, against 24.1 ps before and a limit of 5 ps.
