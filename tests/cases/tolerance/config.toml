include = "tests/cases/tolerance/limits.toml"

[[bench]]
name = "phases"
command = "true"

[[bench]]
name = "steady"
deck = "tests/cases/tolerance/steady.sp"
