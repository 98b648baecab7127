# ----------------------------------------------------------------------------
# cases.toml    planted cases of the template rule deck
# ----------------------------------------------------------------------------

# template_cases.py generates one GDS for each case below. A case that the
# deck must refuse to judge has expect = "error"; every other case gives the
# violations of each rule, and the rules it leaves out must give none.

[[case]]
name   = "clean"
about  = "three sites, rails of the template width, pins that hold a Via1 landing exactly"
expect = {}

# ------------------------------------------------------------------ rails

[[case]]
name   = "rail_narrow"
about  = "bottom rail one grid step narrow on its inner edge"
expect = { rail = 1 }

[[case]]
name   = "rail_wide"
about  = "top rail one grid step wide on its outer edge"
expect = { rail = 1 }

[[case]]
name   = "rail_short"
about  = "bottom rail ends one grid step before the right cell edge"
expect = { rail = 1 }

[[case]]
name   = "rail_wide_run"
about  = "top rail one grid step wide on its inner edge from the left cell edge to one grid step short of the right"
expect = { rail = 1 }

[[case]]
name   = "rail_wide_run_short"
about  = "rail_wide_run with the widening one grid step shorter, so it is not a run along the cell"
expect = {}

# ------------------------------------------------------------------ site grid

[[case]]
name   = "width_off"
about  = "prBoundary and rails one grid step wider than three sites"
expect = { site = 1 }

[[case]]
name   = "height_off"
about  = "prBoundary one grid step taller than the row, top rail on its top edge"
expect = { site = 1 }

[[case]]
name   = "origin_off"
about  = "the whole cell drawn one grid step right of the origin"
expect = { origin = 1 }

[[case]]
name   = "no_boundary"
about  = "no prBoundary shape"
expect = { site = 1 }

# ------------------------------------------------------------------ pins

[[case]]
name    = "pin_off_track"
about   = "pin A, a landing at its size, one grid step right of its crossing"
expect  = { pin = 1 }
flagged = ["A"]

[[case]]
name    = "pin_narrow"
about   = "pin A one grid step narrower than a landing"
expect  = { pin = 1 }
flagged = ["A"]

[[case]]
name    = "pin_track_1"
about   = "pin A holds its landing on Metal1 track 1 only"
expect  = { pin = 1 }
flagged = ["A"]

[[case]]
name    = "pin_near_rail"
about   = "pin A runs from inside half a pitch of the bottom rail up to its landing on track 1"
expect  = { pin = 1 }
flagged = ["A"]

[[case]]
name    = "pin_shared_column"
about   = "the pins of the first clDAND2, whose A and B reach an on-grid Via1 only in Metal2 column 1"
expect  = { pin = 2 }
flagged = ["A", "B"]

[[case]]
name    = "pin_column_taken"
about   = "A lands only in column 1, and B reaches columns 1 and 2"
expect  = { pin = 1 }
flagged = ["A"]

[[case]]
name    = "pin_column_taken_swapped"
about   = "pin_column_taken with the two labels swapped"
expect  = { pin = 1 }
flagged = ["B"]

[[case]]
name    = "landing_no_metal"
about   = "pin A's pin shape holds its landing exactly, and its Metal1 drawing ends one grid step short"
expect  = { pin = 1 }
flagged = ["A"]

[[case]]
name    = "landing_pin_short"
about   = "pin A's Metal1 drawing one grid step wider than its landing all round, and its pin shape one step short"
expect  = { pin = 1 }
flagged = ["A"]

[[case]]
name   = "landing_metal_exact"
about  = "pin A's Metal1 drawing holds its landing exactly, inside a pin shape one grid step larger all round"
expect = {}

# ------------------------------------------------------------------ labels

[[case]]
name   = "label_none"
about  = "pin A's shape with no label"
expect = { label = 1 }

[[case]]
name   = "label_two_nets"
about  = "pin A's shape holds a second label, C, one grid step inside its left edge"
expect = { label = 1 }

[[case]]
name   = "label_two_same"
about  = "pin A's shape holds a second label A, one grid step inside its left edge"
expect = { label = 1 }

[[case]]
name   = "label_same_point"
about  = "pin A's shape holds a second label A at the point of the first"
expect = { label = 1 }

[[case]]
name   = "label_two_boxes"
about  = "pin A drawn as its landing and a copy one grid step right, each box with its own label A"
expect = { label = 1 }

[[case]]
name   = "label_off_pin"
about  = "label A one grid step left of its pin shape, so the shape holds no label and the label lies on no pin"
expect = { label = 2 }

[[case]]
name   = "label_on_edge"
about  = "label A on the left edge of its pin shape"
expect = {}

[[case]]
name   = "label_on_pin_layer"
about  = "label A on the Metal1 pin layer instead of the Metal1 text layer"
expect = { label = 1 }

# ------------------------------------------------------------------ inputs that cannot be judged

[[case]]
name   = "garbled"
about  = "the clean case cut to half its bytes"
expect = "error"

[[case]]
name   = "empty"
about  = "a GDS file without a cell"
expect = "error"

[[case]]
name   = "two_cells"
about  = "the clean case beside a second top cell"
expect = "error"

[[case]]
name   = "missing"
about  = "a file that is not written"
expect = "error"
