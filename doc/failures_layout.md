# Design failures: the integ1 layout

- **Generated cells lost from the layout.** The first script saved each generated device cell to a
  folder to read its pin labels back; Magic then took those cells as files on disk, `getcell` could not
  read them, and the GDS held one cell, named by its path, with wires and no devices. Fix: nothing is
  saved; the pin points follow from the generator's geometry for one finger (drain and source contacts
  at ±(l/2 + 0.19) um, the gate contact above the diffusion; the dogbone of a 0.15 um device apart) and
  each cell's bounding box is read in memory.
- **The kit's generators broke under the script's helpers.** A helper named `units` hid Magic's
  command of that name, and two-argument `+`/`-` procedures hid the multi-argument operators the
  generators call. Fix: the helper is `useq`, and the script imports `::tcl::mathop::*` instead.
- **Pin labels of generated cells would join nets.** With the generators' default port labels (D, G, S
  in every device cell), a flattened layout gives every drain the same name. Fix: devices are generated
  with `doports 0`; only the top cell carries labels, one per port on its Metal3 track.
- **ota1_pm could not be read in integ1's own configuration.** The loop bench holds integ2 and comp as
  well; with only bias, integ1, integ2 and clkgen listed, comp was an unknown subcircuit (schematic
  runs void), so comp is listed too. Kind analog then still measures the row only when every cell its
  bench holds is drawn ('integ2 has no layout yet; not measured'): a tool limit, entered in pending with
  the figures from a kind-models run on the extracted integ1 (85.8, 91.1, 85.1 deg at tt, ss, ff).
