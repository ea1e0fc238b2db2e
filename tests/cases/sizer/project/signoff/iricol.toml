# Stand-in configuration for the sizer tests

[spice]
options = "method=gear reltol=1e-4 klu"
