# Sizing tables from the kit models (ngspice run directly, not through signoff).
#   make tables   -> build/tables/{gmid,ron_nmos,ron_pmos,inv_delay,cgate}.txt
.PHONY: tables
all: tables

TABLES := build/tables/gmid.txt build/tables/ron_nmos.txt build/tables/ron_pmos.txt \
          build/tables/inv_delay.txt build/tables/cgate.txt

tables: $(TABLES)

build/tables/gmid.txt: sizing/gmid.py sizing/kit.py
	$(PYTHON) sizing/gmid.py

build/tables/ron_nmos.txt build/tables/ron_pmos.txt &: sizing/ron.py sizing/kit.py
	$(PYTHON) sizing/ron.py

build/tables/inv_delay.txt build/tables/cgate.txt &: sizing/delay.py sizing/kit.py
	$(PYTHON) sizing/delay.py
