* conb_1 ports for tests/test_verilog.py
.SUBCKT conb_1 HI LO VGND VNB VPB VPWR
.ENDS
