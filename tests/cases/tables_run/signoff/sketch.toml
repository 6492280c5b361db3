include = "signoff/sketch.limits.toml"

[[spec]]
name = "word"
about = "Pass word of the sketch"
figure = "testmode.pass_word"
min = 3
max = 3
