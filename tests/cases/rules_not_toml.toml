[[rule]
name = "poly.2"
