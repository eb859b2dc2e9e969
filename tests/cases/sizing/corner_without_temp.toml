# Two corners and a row between them; the second has no temp
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "gain"
figure = "ac.gain"
at = {cd = "5p", cl = "0.5p"}

[[corner]]
name = "ss_hot"   # the slow corner
process = "ss"
vdd = 1.08

