include = "signoff/absent.limits.toml"

[[cell]]
name = "bsrep_1"
extracted = "build/extracted/bsrep_1_merged.spice"
