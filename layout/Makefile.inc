# ------------------------------------------------------------------------------
# Makefile.inc : Magic layouts and their pictures
# ------------------------------------------------------------------------------

PDK_ROOT   ?= /opt/pdk
PYTHON_EXE ?= python3
MAGIC_RC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Magic exits 0 even when a script stops on an error, so the old GDS is
# removed first and the new one must exist afterwards.
build/layout/%.gds build/layout/%.mag: layout/%.tcl layout/procs.tcl
	rm -f build/layout/$*.gds build/layout/$*.mag
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< </dev/null
	test -s build/layout/$*.gds -a -s build/layout/$*.mag

# The macro takes its blocks as drawn, so it is redrawn after any of them.
MACRO_BLOCKS := pa_buffer pa_clamp pa_switch pa_trim pa_driver
build/layout/ocotillo_pa.gds build/layout/ocotillo_pa.mag: $(MACRO_BLOCKS:%=build/layout/%.mag)

doc/layout_%.png: build/layout/%.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $(RENDER_FLAGS) $< $@

# wider picture for the macro, so that the wiring between blocks can be read
doc/layout_ocotillo_pa.png: RENDER_FLAGS = --width 1400
