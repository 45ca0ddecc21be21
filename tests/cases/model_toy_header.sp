* ==============================================================================
* model_toy_header.sp  Stand-in header for the characterisation tests
* ==============================================================================
.param vdd=1.8
