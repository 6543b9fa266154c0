# tables: gm/ID and delay tables of the kit's sg13_lv NMOS and PMOS (design/gmid), by ngspice
# simulation with the kit's models; about 5 s on one thread. Included by the top Makefile.
PYTHON ?= python3
GMID_DIR := design/gmid

.PHONY: tables
tables:
	$(PYTHON) $(GMID_DIR)/gen_gmid.py $(GMID_DIR)
