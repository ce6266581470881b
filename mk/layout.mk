.PHONY: layout render

layout: build/gds/sense_core.gds

build/gds/sense_core.gds: layout/sense_core.py layout/primitives.py
	@mkdir -p $(@D)
	$(PYTHON) layout/sense_core.py $@

render: doc/sense_core.png

doc/sense_core.png: layout/render.py build/gds/sense_core.gds
	$(PYTHON) layout/render.py build/gds/sense_core.gds $@
