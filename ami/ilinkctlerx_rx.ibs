[IBIS Ver]        5.1
[File Name]       ilinkctlerx_rx.ibs
[File Rev]        0.2
[Date]            2026-12-20
[Source]          ilinkctlerx receiver slice: the C++ model of the slice, parameters from the corner's block simulations (IHP SG13G2).
[Notes]           Receiver only; each leg of the pair (rx_term, blocks/rx_term.sp): a 50 ohm rppd resistor to
                  the termination's common mode vcm (0.86 vcc from the bias block: 2.15 V at 2.5 V), the 200 fF pad
                  capacitance (an estimate: the kit's bondpad model is empty) and two 2 kV ESD diodes (about 30 fF
                  each reverse biased, rx_term's estimate), so 100 ohm differential. The GND clamp table holds the
                  50 ohm to vcm as a line (min: 55 ohm to 2.0425 V, rppd +10 % at vcc 2.375 V; max: 45 ohm to
                  2.2575 V, -10 % at 2.625 V); the power clamp table carries no current (the ESD diodes stay off
                  within the input's swing); C_comp is the pad and the diodes. vcm is one node for both legs (an AC
                  ground through 4 pF): for the differential signal it is a virtual ground, as the 2.15 V source of
                  this per-leg model is. The host's channel impulse (AMI_Init's input) is the differential voltage
                  at the pads with this load; the algorithmic model carries the rest of the receiver.
[Disclaimer]      A model of a receiver design; no compliance with a standard is claimed.
[Copyright]       ilinkctlerx project

[Component]       ilinkctlerx
[Manufacturer]    ilinkctlerx project
[Package]
|                 typ      min      max
R_pkg             0.001    0.001    0.001
L_pkg             0.001nH  0.001nH  0.001nH
C_pkg             0.001pF  0.001pF  0.001pF

[Pin]  signal_name  model_name       R_pin  L_pin  C_pin
1p     rx_p         ilinkctlerx_rx
1n     rx_n         ilinkctlerx_rx

[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max
1p          1n       0.01V  NA          NA          NA

[Model]           ilinkctlerx_rx
Model_type        Input
|                 typ      min      max
C_comp            0.260pF  NA       NA
Vinl = 2.125
Vinh = 2.175

[Algorithmic Model]
Executable linux_gcc4.1.2_64  ilinkctlerx_rx.so  ilinkctlerx_rx.ami
[End Algorithmic Model]

[Temperature Range]  27.0  125.0  -40.0
[Voltage Range]      2.50  2.375  2.625

[GND Clamp]
| Voltage   I(typ)       I(min)       I(max)
| 50 ohm to 2.15 V (typ), 55 ohm to 2.0425 V (min), 45 ohm to 2.2575 V (max): I = (V - vcm) / R
-2.50       -9.300e-02   -8.259e-02   -1.057e-01
 0.00       -4.300e-02   -3.714e-02   -5.017e-02
 2.15        0.000e+00    1.955e-03   -2.389e-03
 5.00        5.700e-02    5.377e-02    6.094e-02

[Power Clamp]
| Voltage   I(typ)     I(min)     I(max)
-2.50       0.0        0.0        0.0
 0.00       0.0        0.0        0.0
 5.00       0.0        0.0        0.0

[End]
