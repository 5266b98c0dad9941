# Controller through the stock OpenROAD flow, by hand
# signoff runs flow/run.sh as the bench flow. By hand it needs the header and
# netlist of a former signoff run, for example
#   make flow FLOW_HEADER=build/signoff/bectap/spec/flow/tt/header.spice \
#     FLOW_NETLIST=build/signoff/bectap/spec/flow/tt/cells.spice
.PHONY: flow
flow:
	sh flow/run.sh --header "$(FLOW_HEADER)" --netlist "$(FLOW_NETLIST)"
