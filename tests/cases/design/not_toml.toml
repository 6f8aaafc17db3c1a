# Not readable as TOML
[comparator]
stages = = 3
