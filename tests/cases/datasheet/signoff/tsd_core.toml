include = "signoff/tsd_core.limits.toml"
