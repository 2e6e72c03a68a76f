* needle-interp converter, 64-sample coherent sine at 40 MS/s
.param fs=40e6
.include converter_record.sp
