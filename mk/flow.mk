# The logic's physical flow: katydid_ctrl (rtl/*.sv) through the stock OpenROAD-flow-scripts on sky130hd
# (flow/config.mk, flow/katydid.sdc), then the flow bench's figures from its reports (flow/flow.sh).
#   make flow           the whole flow under build/flow (about 6 min of wall time), then setup_slack_ns,
#                       hold_slack_ns, drc_errors and power_mw; the sign-off's flow bench runs the same script
#   make flow-figures   the figures again from the last run's reports
FLOW_HOME ?= /opt/orfs/flow

.PHONY: flow flow-figures
flow:
	@FLOW_HOME=$(FLOW_HOME) flow/flow.sh

flow-figures:
	@flow/flow.sh figures
