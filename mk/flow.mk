# ds_ctrl through the kit's stock OpenROAD flow, run in build/ctrl_flow, figures on stdout
.PHONY: ctrl-flow
ctrl-flow:
	SIGNOFF_DIR=build/ctrl_flow bash flow/ctrl/run.sh
