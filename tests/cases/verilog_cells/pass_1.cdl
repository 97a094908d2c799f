* pass_1 ports for tests/test_verilog.py, split over a continuation line
.SUBCKT pass_1 a an b bn y
+ VGND VNB VPB VPWR
.ENDS
