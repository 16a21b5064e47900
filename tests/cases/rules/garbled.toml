[kit]
name = "sky130A"
[rules
"li.1" = 0.17
