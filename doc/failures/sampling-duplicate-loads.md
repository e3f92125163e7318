# Sampling bench stopped on a duplicate instance name

`signoff sim signoff/napel.toml sampling --corner slow_hot` stopped before its transient with "device already exists, bail out: c.xlt1.c1". The deck named both the tracking lines' wire loads and the decision-time DAC line loads xlt1 to xlt6, and ngspice refuses a second element of the same name.

The decision-time loads are now xld1 to xld6, and they carry stage 2's counted DAC switch gates and wire (runs/phase_loads.md) in place of 0.3 pF each.
