kind = "analog"

[[spec]]
name = "conversion_gain"
min = 10
