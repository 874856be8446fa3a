# ilinkctlerx: circuit conventions

These hold for every block in `blocks/` and every bench in `benches/`. They add numbers to the
conventions of the blocks-and-ports document (ports, supplies, codes).

## Supplies and corners
- `vcc` = {vdd}: 2.5 V (2.375 to 2.625 V at the corners). CML data path, npn13G2.
- `vddl` = {vddl}: 1.2 V (1.14 to 1.26 V). sg13_lv CMOS, codes, deserialiser.
- `vss` = 0: the one ground and substrate; every npn13G2's `bn` pin and every resistor body go to vss.
- Corners: tt (27 C), ss_hot (125 C), ss_cold (-40 C, low supplies: the least headroom), ff_cold
  (-40 C, high supplies: the highest Vce). Every block is designed to work at all four.

## npn13G2 operating points (read from ngspice, kit models, Nx=1)
| corner | Vbe at 100 uA | Vbe at 1 mA |
|---|---|---|
| tt 27 C | 0.79 V | 0.88 V |
| wcs -40 C | 0.86 V | 0.94 V |
| bcs 125 C | 0.68 V | 0.78 V |

fT is about 300 GHz at 1 mA for Nx=1 and peaks near 2.5 mA; at 0.3 mA it is still above 120 GHz.
Vce of every npn13G2 stays at or under 1.4 V at ff_cold (BVCEO, open base, is 1.4 V; the model's
vce_max is 1.6 V) and the device stays out of saturation at ss_cold. Each block bench prints its worst
Vce and Vbc. Written down where it is not met: the clocked stacks' tails of the slicer and of every
cml_latch sit at the edge of saturation at the clock's crossing at ss_cold (docs/failures.md).

## Tail bias `vb`
`bias` produces `vb` = Vbe(npn13G2 Nx=1 at 100 uA) + 0.25 V, about 1.04 V at tt, 1.11 V at -40 C
and 0.93 V at 125 C, from the 100 uA reference at `iref`, buffered so that every tail's base
current is carried. A tail is an npn13G2 with its base on `vb` and an emitter resistor RE to vss:
I = (vb - Vbe(I)) / RE, so RE carries about 0.16 V at 1 mA (RE = 160 ohm for 1 mA). Until a bench
uses the real `bias` block, it drives `vb` from a 1.04 V source through 1 kohm with 10 pF to vss.

## CML levels
- Every CML port (input and output) is at "level A": collector loads pulled up to vcc.
  Logic CML (clocks, slicer, latch, divider and demultiplexer outputs): each side swings from
  about vcc down to vcc - 0.3 V (0.6 V peak-to-peak differential, common mode vcc - 0.15 V).
  The linear path (ctle1, ctle2, ugbuf, dfe_sum) has its output common mode at vcc - 0.2 V to
  vcc - 0.3 V.
- A block that stacks a clock pair under a data pair drives that clock pair through its own
  emitter followers, one Vbe below level A. No block expects a level-shifted input.
- Input common mode at the pads: `vcm` from `bias`, vcc - 0.35 V (2.15 V at tt).

## Codes and DACs
- Codes are CMOS levels, 0 or vddl, one port a bit, LSB first. Offset-binary DACs: the mid code
  (32 of 64, 64 of 128) gives zero differential current.
- A MOS that sees a node above 1.32 V is sg13_hv, or sits below an npn13G2 cascode.

## Devices and loads
- Kit devices only: npn13G2, sg13_lv_nmos/pmos, sg13_hv_nmos/pmos, rsil/rppd/rhigh (`xr a b vss
  rsil w= l=`), cap_cmim, diodevdd_2kv/diodevss_2kv, the kit's standard cells.
- Every MOS carries ad, as, pd, ps.
- Estimated wire loads are plain capacitors named `cw_<net>` with a comment saying so (a few fF on
  a local net, 10 to 20 fF on a net between blocks). The pad's 200 fF in `rx_term` is `cpad_p/n`.
  No other ideal element appears in `blocks/`.

## Power budget (tt, the specification's 18 pJ/bit is 180 mW at 10 Gb/s)
| block | count | vcc mA each | vddl mA each |
|---|---|---|---|
| bias | 1 | 0.5 | 0.1 |
| ctle1 | 1 | 5 | 0 |
| ctle2 | 1 | 4 | 0 |
| ugbuf + os_dac | 1 | 4.5 | 0 |
| dfe_sum + tap_dac | 2 | 3.5 | 0 |
| slicer + trim_dac | 3 | 3.5 | 0 |
| lvl_dac | 1 | 0.3 | 0 |
| cml_latch | 29 | 0.8 | 0 |
| cml2cmos | 10 | 0.4 | 0.3 |
| cmos_demux4 | 9 | 0 | 0.3 |
| cmos_div4 | 1 | 0 | 0.3 |
Sum: about 57 mA at 2.5 V and 7 mA at 1.2 V, 150 mW, 15 pJ/bit, leaving 3 pJ/bit of margin.

That was the first plan. The repairs of the first lane's design review (the slicer's preamplifier, the
summers' feedback followers, five clock buffers, the lv NMOS DACs and their references) raised the vcc
current: the tt lane drew 71.9 mA from vcc and 3.0 mA from vddl, 18.35 pJ/bit, over the specification's
18 (the README's results, and signoff/pending). Each block's own current is in its note (docs/notes).

## Leaf blocks added to the blocks-and-ports table
| block | ports | function |
|---|---|---|
| clkbuf | in_p in_n out_p out_n vb vcc vss | CML clock buffer between a clock pin and its loads (ck5i to the slicers, ck5q to clkgen, the dividers' outputs to the 1:2 tree) |
| cml_latch_r | d_p d_n ck_p ck_n q_p q_n rst_n vb vcc vss | cml_latch with a reset: rst_n low forces q = 1 (the dividers, cml_div2) |

cmos_demux4's ports are now `d ck ck2 ck4 rst_n q0 q1 q2 q3 vddl vss`: rst_n low clears its slave
nodes. trim_dac is a 7-bit DAC, ports `d0 d1 d2 d3 d4 d5 d6 it_p it_n vb vddl vcc
vss` (mid code 64), in place of the table's 6 bits: the trims need twice the 6-bit range at the same step at
ss_hot (blocks/trim_dac.sp's header); so the dfe and rx_slice carry `trime0..trime6`, `trimo0..trimo6` and
`trimx0..trimx6`, and rx_digital's trim codes are 7 bits. cml_div2 and clkgen take rst_n before vb. Device limits used in every bench: npn13G2 Vce at or
under 1.4 V at ff_cold and out of saturation at ss_cold; lv MOS under 1.32 V.

## Benches
- One bench a block, `benches/blocks/NAME.sp`: a plain ngspice deck with a title line, the corner's
  `.lib` lines and `.include ../../blocks/NAME.sp` for a stand-alone run (signoff replaces both with
  its own), `set num_threads=1` through .spiceinit, figures printed as `name = value`.
- Sources drive through real impedances with real edges; each output is loaded by its next stage
  (the real block where it exists, otherwise its input device as an npn13G2 pair or the named
  capacitance, said so in the deck).
