# Leaf netlists against their reference: every property of every device must agree exactly.
# Parallel devices are never merged and source and drain are never swapped, so each matched
# unit must be drawn as its own instance with its own terminals.
permute default
property default
property parallel none
