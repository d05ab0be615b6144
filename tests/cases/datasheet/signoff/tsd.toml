include = "signoff/tsd.limits.toml"

[[spec]]
name = "shutdown_current"
figure = "idd.idd_off_ua"
max = 0.1
unit = "uA"
corners = ["tt"]
reason = "typical only"
about = "Supply current with EN low at 27 C and 3.3 V"
