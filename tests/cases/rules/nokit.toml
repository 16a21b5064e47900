[kit]
name = "nokit"
