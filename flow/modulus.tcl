# ==========================================================================
# modulus.tcl : the divider's settling contract on mod
# ==========================================================================

# The divider reads mod first 4 ring periods after its output edge and needs
# it settled 0.65 ns before that read. The ring and the logic share one die,
# so each library corner is paired with the ring's top frequency at the same
# process corner. The ring bench on the schematic gave 1.33 GHz at ss and
# 2.23 GHz at ff at 1.2 V (CI run of commit fe2986c). The ff figure is raised
# to 2.29 GHz for the top preset, which sits near 1.26 V at ff.
set ::ring_top_ghz(slow) 1.33
set ::ring_top_ghz(fast) 2.29

proc mod_settled_ns { corner } {
  return [expr {4.0 / $::ring_top_ghz($corner) - 0.65}]
}
