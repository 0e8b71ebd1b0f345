# Model bench cases

`tt/` holds what the block benches of `signoff sim signoff/alfrin.toml model --corner tt` left in
their run folder. The logs are cut to their `name = value` lines, and `doc_static.txt` keeps
every fourth row of the DC sweep.
