[[rule]]
name = "poly.2"
kind = "spacing"
layers = ["poly", "poly"]
value = "0.21 um"
