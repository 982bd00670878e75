# copy of the example block of sizing/devices.toml, for tests/test_sizing_netlist.py
# example only: a 20 nA five-transistor ota, netlist tests/cases/sizing_example.sp
[iw_example]
xm1 = { type = "n", id = 10e-9, if = 0.05, l = 1.0, serves = "input pair, weak inversion for gm/ID" }
xm2 = { type = "n", id = 10e-9, if = 0.05, l = 1.0, serves = "input pair, weak inversion for gm/ID" }
xm3 = { type = "p", id = 10e-9, if = 0.5, l = 2.0, serves = "mirror load, matching" }
xm4 = { type = "p", id = 10e-9, if = 0.5, l = 2.0, serves = "mirror load, matching" }
xm5 = { type = "n", id = 20e-9, if = 1.0, l = 4.0, stack = 2, serves = "tail 20 nA, output resistance" }
