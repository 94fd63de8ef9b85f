# Design failures: the integ1 layout

- **Generated cells lost from the layout.** The first script saved each generated device cell to a
  folder to read its pin labels back; Magic then took those cells as files on disk, `getcell` could
  not read them, and the GDS held one cell, named by its path, with wires and no devices. Fix: nothing
  is saved; the pin points follow from the generator's geometry for one finger (drain and source
  contacts at ±(l/2 + 0.19) um, the gate contact above the diffusion; the dogbone of a 0.15 um device
  apart) and each cell's bounding box is read in memory.
- **The kit's generators broke under the script's helpers.** A helper named `units` hid Magic's
  command of that name, and two-argument `+`/`-` procedures hid the multi-argument operators the
  generators call. Fix: the helper is `useq`, and the script imports `::tcl::mathop::*` instead.
- **ota1_pm could not be read in integ1's own configuration.** The loop bench holds integ2 and comp as
  well; with only bias, integ1, integ2 and clkgen listed, comp was an unknown subcircuit (schematic
  runs void), so comp is listed too. Kind analog then still measures the row only when every cell its
  bench holds is drawn ('integ2 has no layout yet; not measured'): a tool limit, entered in pending
  with the margins that its item ota1_pm/schematic prints on the extracted integ1.
- **Summing nodes coupled to each other and to the opposite output.** The first extraction gave 162 fF
  from SUMP to SUMN and 73 fF from SUMN to FBP (against 3 fF from SUMP to FBN): the cap array's buses
  lay side by side in alphabetical order over the array's whole width, and the Metal3 channel ran
  every track over the block's width with SUMP beside SUMN. Fix: a VSS bus beside every signal bus in
  the array, each bus and track cut to its own extent, and the channel ordered so that each
  high-impedance net has a quiet neighbour: 23 fF SUMP to SUMN, 10 and 3 fF to the opposite outputs.
- **Spines coupled what the channels kept apart.** Folding the rows onto two channels (133,000 um2 to
  107,500 with the shields) joined the channels and the array by Metal2 spines side by side over 360
  um: TP took 19 fF from SUMN and OUTP 62 fF from VBPC. Fix: a VSS shield spine between every two
  spines but beside the supplies (TP to SUMN 2.4 fF), and the outputs' tracks between their own
  feedback net and the cascode sources (OUTP to VBPC 6 fF).
- **ota1_loop void at tt on an intermediate extraction.** With the shielded one-channel layout the
  loop margins were printed (85.5 deg), then the output-range DC sweep failed at its first point, vdm
  = -1.3 V ('Timestep too small; trouble with node vcm'), the PSP models' known convergence trouble;
  the layout before and the one after run through. Capacitance plays no part in a DC sweep; what moved
  it is the netlist's device order and junction sizes, which no layout sets reliably; started at vdm =
  0 the same sweep converges. Fix, not yet made (the bench is being reworked): sweep outwards from 0
  in two halves.
