PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
OUT := $(CURDIR)/build/variants
VARIANTS := C4TEST CGAP120 C3TEST CPLUS CMINUS CGATED CNOKEEP CDRIVE2 CDRIVE4 INVD4 BUFD2 NAND3TEST MGAP120
GENERATOR := generator/template.tcl generator/topology.tcl generator/place.tcl generator/route.tcl generator/draw.tcl generator/layout.tcl generator/cdl.tcl

.PHONY: all
.SECONDARY:
all: $(VARIANTS:%=build/variants/gds/%.gds) $(VARIANTS:%=build/variants/cdl/%.cdl)
	signoff run tests/cases/variants.toml --only drc,lvs,lef,abutment -v

build/variants/cdl/%.cdl: tests/cases/%.tcl $(GENERATOR)
	tclsh generator/cdl.tcl build/variants/cdl $<

build/variants/gds/%.gds: tests/cases/%.tcl $(GENERATOR)
	mkdir -p build/variants/run/$*
	cd build/variants/run/$* && SICLE_CELLS=$(CURDIR)/$< SICLE_BUILD=$(OUT) $(MAGIC) $(CURDIR)/generator/layout.tcl > layout.log 2>&1 \
		|| { cat layout.log; exit 1; }
