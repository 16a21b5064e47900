[library]
cells = ["detrak__tap_1", "detrak__fill_1"]
