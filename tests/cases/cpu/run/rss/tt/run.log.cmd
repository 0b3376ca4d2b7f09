cd run && ngspice -b run.sp
