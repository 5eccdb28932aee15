# ---------------------------------------------------------------------------
# layoutcheck_garbled.toml   ring list with a broken table
# ---------------------------------------------------------------------------
[[ring]
cell   = "guard_ring"
kind   = "p"
supply = "VSS"
guards = []
