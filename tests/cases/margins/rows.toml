# =============================================================================
# rows.toml: three rows at two corners for the margins tests
# =============================================================================

[[corner]]
name    = "tt"
process = "tt"
vdd     = 0.700
temp    = 25

[[corner]]
name    = "ss"
process = "ss"
vdd     = 0.665
temp    = 125

[[spec]]
name   = "pump_compliance"
figure = "pump.compliance_min_v"
min    = 0.1
unit   = "V"

[[spec]]
name   = "pump_cmfb_error"
figure = "pump.cmfb_error_mv"
max    = 25
unit   = "mV"

[[spec]]
name    = "lock_count"
figure  = "lock.count_errors"
max     = 0
corners = ["tt"]
reason  = "one corner is enough for the test"
