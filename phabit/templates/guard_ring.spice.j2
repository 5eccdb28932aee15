* ---------------------------------------------------------------------------
* guard_ring.spice.j2   substrate or NWell tap guard ring
* ---------------------------------------------------------------------------
* The tap is a wire to its supply, so the ring holds no device.
.subckt {{ name }} {{ supply }}
.ends
