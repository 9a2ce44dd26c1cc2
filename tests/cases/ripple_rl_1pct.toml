# The ripple bench with a deliberate 1 % imbalance of RL, run once outside CI:
# signoff sim tests/cases/ripple_rl_1pct.toml ripple_rl_1pct --schematic --corner tt --samples 0
include = "signoff/lna.toml"

[[bench]]
name = "ripple_rl_1pct"
deck = "tests/cases/ripple_rl_1pct.sp"
