# LAYOUT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_GDS := build/layout/comparator.gds build/layout/side_select.gds

$(LAYOUT_GDS) &: layout/core.tcl
	mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > build/layout.log 2>&1 \
	  || { tail -20 build/layout.log; exit 1; }
	@! grep "^Error parsing" build/layout.log

layout: $(LAYOUT_GDS)

drc: layout
	signoff run $(CORE_CONFIG) --only drc

lvs: layout
	signoff run $(CORE_CONFIG) --only lvs

pex: layout
	signoff extract $(CORE_CONFIG) comparator side_select

doc/plots/core_layout.png: layout/plot.py $(LAYOUT_GDS)
	$(PYTHON_EXE) layout/plot.py $@ $(LAYOUT_GDS)
