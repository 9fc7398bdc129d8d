# gcd, mapped onto the typ library's cells

- RTL: ORFS's gcd, `$FLOW_HOME/designs/src/gcd/gcd.v` on this machine (sha256
  `5009f224876d39e5e77e59ee1528cb0d2a03697251f0971b77cf3e8b0426dd3e`, 757 lines; "Originally
  generated from PyMTL", its README in the same folder). It is read where it lies and not copied
  here: the machine's tool files stay out of the repository.
- `map.ys`: the Yosys script (`synth -flatten`, `dfflibmap` and `abc` against the library).
- `gcd_typ.v`: its output with `ifstac_typ.lib` written by `ifstac emit --lib` (default cells,
  typ, before the pin capacitances over every state; sg13g2_mux2_1 and sg13g2_sdfbbp_1 not written there): 565 cells, 35 sg13g2_dfrbpq_2,
  141 sg13g2_inv_1, 389 sg13g2_nand2_1. Made by
  `cp $FLOW_HOME/designs/src/gcd/gcd.v BUILD/lib/ifstac_typ.lib DIR && cd DIR && yosys -q -s map.ys`.
