name = "tt"
[[corner
process = tt
