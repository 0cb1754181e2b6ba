[[corner]]
name = "typ"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 3.135
temp = 125

[[spec]]
name = "vbn_settle"
figure = "startup.settle_ns"
max = 1000
at = {temp = [0, 125], vdd = [3.135, 3.465]}

[[spec]]
name = "vbn_startup"
figure = "startup.startup_v"
max = 2.9
at = {temp = [0, 125]}
