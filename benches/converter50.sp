* needle-interp converter, 64-sample coherent sine at 50 MS/s
.param fs=50e6
.include converter_record.sp
