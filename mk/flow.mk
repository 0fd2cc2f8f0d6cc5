# logic through OpenROAD-flow-scripts, doc/notes/flow.md
# usage: make flow | flow-figures
FLOW_HOME ?= /opt/orfs/flow

.PHONY: flow flow-figures
flow:
	@FLOW_HOME=$(FLOW_HOME) flow/flow.sh

flow-figures:
	@flow/flow.sh figures
