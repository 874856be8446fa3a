# epre_dummy

The error slicer's input stage as a dummy load on the odd summer's outputs. Ports:
`epre_dummy d_p d_n vb vcc vss` (signal inputs, bias, supplies; no output port).

- Why: the even summer drives the even slicer and the error slicer, the odd summer only the odd
  slicer. Without a dummy the two summers would see different loads (bandwidth, settling into the
  DFE loop, delay to their data slicers). parents/dfe.sp puts this block on so_p / so_n (instance
  xdyo).
- Circuit: the error slicer's preamplifier, device for device (blocks/slicer.sp with its error
  instance parameters): the npn13G2 pair (Nx=1) with 300 ohm rppd a side of degeneration, the tail
  npn13G2 (Nx=2) on vb with 108 ohm rppd, 120 ohm rppd loads (8 um wide, as the error slicer's) to vcc on the collectors (internal nodes
  o_p / o_n, not connected further). The loads are kept so that the collectors swing as the error
  slicer's do and the base-collector part of the input capacitance is the same; the DACs' 0.8 mA that
  the error slicer's loads also carry is not copied.
- Current: 1.6 mA from vcc at tt (its tail), none from vddl.
- Input capacitance, one leg under differential drive at 5 GHz (the slicer bench, schematic, blocks of
  commit 0b1e209): 3.59 fF at tt, 4.17 fF at ss_hot, 3.67 fF at ss_cold, 3.13 fF at ff_cold; the error
  slicer's is 3.60, 4.20, 3.68, 3.14 fF, a data slicer's 4.06, 4.71, 4.18, 3.55 fF.
- Not run: the dfe with the dummy in place (the DFE loop bench, the characterisation and the lane);
  mismatch.
