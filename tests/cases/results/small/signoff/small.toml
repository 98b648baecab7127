# ----------------------------------------------------------------------------
# small.toml    sign-off configuration of the results page case
# ----------------------------------------------------------------------------

include = "signoff/small.limits.toml"

# ------------------------------------------------------------------ corners

[[corner]]
name = "typ_1p20V_25C"
lib  = ["lib/small_typ_1p20V_25C.lib"]

[[corner]]
name = "slow_1p08V_125C"
lib  = ["lib/small_slow_1p08V_125C.lib"]
