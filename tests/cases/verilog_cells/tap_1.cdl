* tap_1 ports for tests/test_verilog.py
.SUBCKT tap_1 VGND VNB VPB VPWR
.ENDS
