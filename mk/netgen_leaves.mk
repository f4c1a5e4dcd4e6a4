# leaf netlists against the last commit whose leaves were typed out of device tables
NETGEN_REF ?= 82f406e
.PHONY: netgen-leaves
netgen-leaves:
	mk/netgen_leaves.sh $(NETGEN_REF)
