* Column bench front end, stand-in for the sizer tests
Vbench vbench 0 {vdd}
