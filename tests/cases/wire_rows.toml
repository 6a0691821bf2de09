#-----------------------------------------------------------------------
# wire_rows.toml    Rows and benches for the wire study tests
#-----------------------------------------------------------------------
kind = "models"
kit  = "nokit"

[[corner]]
name    = "tt"
params  = {rscale = 1.0, cwire = 0.15e-15}

[[corner]]
name    = "ss"
params  = {rscale = 1.2, cwire = 0.15e-15}

[[bench]]
name    = "ring"
command = "tclsh ring.tcl"
minutes = 40
cell    = [
    "ring", "divider",
]

[[bench]]
name       = "rules"
command    = "tclsh rules.tcl"
no_corners = "no corner bears on it"

[[bench]]
name    = "seeds"
command = "tclsh seeds.tcl"

[[spec]]
name   = "ring_low"
figure = "ring.f_low_ghz"   # lowest band
max    = 3.5
unit   = "GHz"
about  = "Lowest band, schematic"

[[spec]]
name   = "duty"
figure = "ring.duty_pct"
min    = 48.5
max    = 51.5
unit   = "%"
at     = {temp = [-40, 125]}

[[spec]]
name    = "spread"
figure  = "seeds.spread_ps"
max     = 3
corners = ["tt"]
reason  = "seeds at tt only"

[[spec]]
name    = "rules_count"
figure  = "rules.failures"
max     = 0
corners = ["tt"]
reason  = "no corner bears on it"
