[[spec]]
name = "gain"
about = "Gain of the sketch"
figure = "ac.gain_db"
min = 45

[[spec]]
name = "cmrr"
about = "CMRR of the sketch, worst of 2"
figure = "cmrr.cmrr_db"
min = 50
