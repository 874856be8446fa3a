# channel: the project's coupled stripline model

`stripline.sp` holds `.subckt stripline vi_p vi_n vo_p vo_n ai_p ai_n ao_p ao_n`: a victim
differential pair (vi -> vo) and an aggressor pair (ai -> ao) beside it. It is a bench element
(ideal R, L, C, K), never part of a block. No LTRA, TXL or CPL.

**Topology.** Cross-section order ai_p ai_n | vi_p vi_n. Each leg is a ladder of 50 pi sections
(half shunt at both ends), 0.8 mm each. A section's series branch is the external L, the DC
resistance, and four R||L branches in series (skin effect: R rising as sqrt(f), with the matching
internal inductance). Each node's shunt is the ground C plus four series R-C branches (dielectric
loss: G = w C tand, and the dispersion that goes with it). Every section couples the legs by K
between the external inductors and by mutual C: within each pair (ch_kin, kL = kC) and between
the pairs (adjacent legs ch_klx/ch_kcx, one leg further ch_kl2/ch_kc2, outer legs ch_kl3/ch_kc3).
The inductive couplings exceed the capacitive ones between the pairs, which gives the far-end
crosstalk (equal kL and kC would cancel it).

**Parameters** (the `.param` lines at the top, per mm and length): `ch_len` 40 mm, `ch_l`
0.31 nH/mm, `ch_c` 0.101 pF/mm, `ch_rdc` 0.05 ohm/mm, `ch_rs` 0.983 ohm/mm at 1 GHz,
`ch_tand` 0.2457, `ch_kin` 0.10, `ch_klx` 0.1498, `ch_kcx` 0.03, `ch_kl2` 0.03, `ch_kc2` 0.01,
`ch_kl3` 0.01, `ch_kc3` 0.003. The fitted branch shapes (`ch_sr*`, `ch_sl*`, `ch_dc*`, `ch_dt*`)
are not to be edited by hand.

**Fitted to** the locked limits between 100 ohm differential ports: insertion loss at 5 GHz of
15.0 to 15.5 dB (model: 15.25 dB) and far-end crosstalk aggressor pair -> victim pair at 5 GHz of
-30 to -29 dB (model: -29.51 dB). `ch_rs` and `ch_tand` were scaled together for the loss and
`ch_klx` set for the crosstalk. The loss is about that of a long lossy backplane put into a short
line (delay about 260 ps at 5 GHz) so that a lane transient stays cheap; hence the large loss
tangent.

**How made.** `PYTHONPATH=py python -m ilink.channel write channel/stripline.sp` writes the file
from `py/ilink/channel.py` (its `PARAMS` list and the least-squares fits `fit_skin` and
`fit_dielectric`, 0.1 to 25 GHz, 1.9 % and 2.6 % worst error). Bench: `benches/channel.sp`.
Tests: `tests/test_channel.py`. Notes and figures: the channel model's note in `docs/notes`.
