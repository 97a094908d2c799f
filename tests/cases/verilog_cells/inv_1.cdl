* inv_1 ports for tests/test_verilog.py
.SUBCKT inv_1 A Y VGND VNB VPB VPWR
.ENDS
