# leaf netlists against the last commit whose leaves were typed out of device tables
NETGEN_REF ?= 0f2352b
.PHONY: netgen-leaves
netgen-leaves:
	mk/netgen_leaves.sh $(NETGEN_REF)
