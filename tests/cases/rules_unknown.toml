[[rule]]
name = "poly.99"
kind = "spacing"
layers = ["poly", "poly"]
value = 0.21
