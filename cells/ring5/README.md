# ring5

## Layout

Source: `cells/ring5/layout.tcl` (Magic Tcl, sky130A). It draws cell `stage`
(4 FETs from the kit generators `sky130_fd_pr__pfet_01v8` / `nfet_01v8`,
nf=1, no guard ring) and cell `ring5` (5 stages side by side, abutted).
Device W/L are variables at the top of the script (`W_PS L_PS W_PI L_PI
W_NI L_NI W_NS L_NS`). Their defaults match `ring5.spice`.

Floor plan of one stage (bottom to top):

- vss rail (metal1), p-tap strip below it, vbn bus (metal3) over the rail;
- nfet row: MNS (2/1, gate vbn) in column A, MNI (1/0.15, gate in) in column B;
- channel: gate pads, the `in` line (metal1, column B), m2 jumpers
  out(k)->in(k+1), the m3 ring return p4->p0 (in ring5 only);
- pfet row: MPS (4/1, gate vbp) in column A, MPI (2/0.15, gate in) in column B;
- n-tap strip in the n-well, vdd rail (metal1), vbp bus (metal3) over the rail.

`out` is a metal2 line joining the MPI and MNI drain tabs. The vbn/vbp gate
pads reach their buses through a metal2 strip over column A. The buses sit
over the rails, not next to the ring return. That keeps the return's coupling
low (see below).

Ports: stage `in out vbn vbp vdd vss`; ring5 `p0 p1 p2 p3 p4 vbn vbp vdd vss`
(set with `port make <index>`). The extracted subckts use these same orders.

Measured with `tclsh lib/signoff.tcl build/layout/signoff -klayout`
(Magic 8.3.629, Netgen 1.5.321, ngspice, combined sky130 lib, tt, 27 C):

| item | value |
|---|---|
| stage cell | 3.510 x 9.660 um |
| ring5 cell | 17.550 x 9.660 um = 169.53 um^2 |
| DRC, Magic `drc(full)` | 0 errors (ring5, whole hierarchy; stage alone also 0) |
| DRC, KLayout sky130A_mr.drc (second opinion) | 0 items |
| LVS, netgen vs `ring5.spice` | pass: unique match, no property errors, 9 pins equal |
| PEX netlist `ring5_pex.spice` (run folder) | 20 FETs, 150 R, 98 C |
| ring frequency, vbn=1.8 V, vbp=0, vdd=1.8 V | schematic 1.983 GHz; extracted C-only 1.177 GHz; extracted R+C 1.122 GHz |

How the PEX netlist is built: the flattened ring5 is extracted twice in Magic.
The devices and the 150 resistors come from `extresist`. The 98 capacitors
come from the plain C extraction (`cthresh 0`) and are attached to the root
node of each net's resistor network. The netlist is put together this way
because Magic's extresist output counts coupling capacitance twice (Magic
issue #550). It adds each coupling capacitor to the substrate capacitance of
both nodes and still writes the coupling capacitor. Used directly, that
netlist ran at 0.815 GHz (first layout version, where the C-only netlist ran
at 1.10 GHz). Device lines keep the kit model names, so
`.lib .../combined/sky130.lib.spice tt` simulates the netlist directly.

The extracted ring is 43 % slower than the schematic, and capacitance causes
most of the drop (C-only already loses 41 %). Magic extracts about 2.4 fF of
extra wiring/coupling per ring node: m2 out line and jumper, m1 tabs, in line,
and the S/D stripe coupling inside each FET. The p0 node also carries the
15 um m3 return and has about 4.3 fF. In a first version the vbn/vbp buses ran
in m3 next to the return, at minimum spacing. Moving them over the rails
raised the extracted frequency from 1.10 to 1.18 GHz (C-only).

Fault tests: `tclsh tests/test_layout_faults.tcl` checks that the clean
layout passes. It then builds each `tests/cases/fault_*_layout*.tcl` fault in
a scratch run folder and checks that the named check catches it:

- W_NS 2->1: LVS property error, even though netgen's last line says "match uniquely";
- MNI gate poly cut: LVS fail;
- p1-p2 metal2 short: LVS fail;
- metal1 0.10 um from the rail: DRC met1.2.
