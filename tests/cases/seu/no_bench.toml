# polyguard sign-off without the SEU benches
include = "signoff/polyguard.limits.toml"

[[bench]]
name = "spacing"
cell = ["TILAT"]
command = 'true'

# A fault of the same name is no bench entry
[[fault]]
name = "tilat_strike"
patch = "tests/faults/tilat_guard_reads_nq1_twice.patch"
build = "make build/mag/TILAT.mag"
fails = "spec:tilat_recovery"

# [[bench]]
# name = "tilat_strike"
# may_fail = ["flip", "back"]
