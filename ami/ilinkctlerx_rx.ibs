[IBIS Ver]        5.1
[File Name]       ilinkctlerx_rx.ibs
[File Rev]        0.1
[Date]            2026-12-19
[Source]          ilinkctlerx receiver slice: the C++ model of the slice, parameters from the corner's block simulations (IHP SG13G2).
[Notes]           Receiver only. The pad (200 fF a leg) and the 100 ohm termination are inside the model's
                  channel-to-pad response; C_comp states the pad capacitance. The analog I-V tables are those of an
                  ideal input (no clamp current): the algorithmic model carries the behaviour.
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
C_comp            0.200pF  0.180pF  0.220pF
Vinl = 2.125
Vinh = 2.175

[Algorithmic Model]
Executable linux_gcc4.1.2_64  ilinkctlerx_rx.so  ilinkctlerx_rx.ami
[End Algorithmic Model]

[Temperature Range]  27.0  125.0  -40.0
[Voltage Range]      2.50  2.375  2.625

[GND Clamp]
| Voltage   I(typ)     I(min)     I(max)
-2.50       0.0        0.0        0.0
 0.00       0.0        0.0        0.0
 5.00       0.0        0.0        0.0

[Power Clamp]
| Voltage   I(typ)     I(min)     I(max)
-2.50       0.0        0.0        0.0
 0.00       0.0        0.0        0.0
 5.00       0.0        0.0        0.0

[End]
