# core layout: GDS from the Magic script, our own rule check, and the PNG

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_GDS := build/layout/plavon_core.gds
# the picture stays in build/; make datasheet copies the CI run's into doc/
CORE_PNG := build/layout/plavon_core_layout.png

.PHONY: layout gds

# the GDS alone, for builds that need no rule check or picture
gds: $(CORE_GDS)

# the venv has the klayout module from requirements.txt
layout: $(CORE_GDS) $(CORE_PNG) venv
	$(PYTHON) layout/rules.py $(CORE_GDS) plavon_core

# Magic exits 0 after a script error, so the GDS is removed first and must come back.
$(CORE_GDS): layout/plavon_core.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/plavon_core.tcl < /dev/null > $(@D)/magic.log 2>&1
	@test -s $@ || { echo "Magic wrote no $@, see $(@D)/magic.log"; exit 1; }

$(CORE_PNG): $(CORE_GDS) layout/snapshot.py
	klayout -zz -r layout/snapshot.py -rd gds=$(CORE_GDS) -rd png=$@
