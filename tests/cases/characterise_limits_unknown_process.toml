[[corner]]
name = "skewed"
process = "sf"
temp = 27
