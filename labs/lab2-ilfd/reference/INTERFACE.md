# Lab 2 ILFD: interface between the circuit side and the layout side

Circuit side owns `ilfd.spice` and `ilfd_bias.spice` (this folder); the layout draws from them.

| subckt | file | pins (order) |
|---|---|---|
| `ilfd` | `ilfd.spice` | `VDD VSS RFP RFN o1p o1n o2p o2n o3p o3n o4p o4n VBN VBP` |
| `ilfd_bias` | `ilfd_bias.spice` | `VDD VSS VBP VBN` |
| `delaycell` | `labs/lab1-delaycell/reference/delaycell.spice` | `VDD VSS INP INN CPP CPN OUTP OUTN RFP RFN VBN VBP` |

- Instances in `ilfd`: ring cells `X1..X4`, dummies `XDL`, `XDR` (inputs, RF, VBN to VSS; VBP and
  outputs to VDD), bias `XB`.
- Phases in lag order: o1p o2p o3p o4p o1n o2n o3n o4n (45 deg apart at fin/8).
- VBN / VBP are pins for monitoring only (benches leave them open); the bias is inside.
- No IREF pin: the bias is a self-biased constant-gm cell referenced to a poly resistor.
- Leaf sizes (Lab 1 `sizes.tcl`): unchanged so far.  If they change this note says so.
- Benches include, in order: `delaycell.spice`, `ilfd_bias.spice`, `ilfd.spice` (or the
  extracted `ilfd` netlist in place of the last two).
