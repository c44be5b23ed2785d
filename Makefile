PYTHON ?= python3
CORNER ?= tt
export PDK_ROOT ?= /opt/pdk

CELLS := $(wildcard cells/*.sp)
BLOCKS := $(wildcard blocks/*.sp)

.PHONY: all build lane model swing ffe logic bench channel crossed pytest signoff test plots clean

all: build

build: build/thrisk_tx.sp build/channel/channel.sp

build/thrisk_tx.sp: $(CELLS) $(BLOCKS) benches/deckparts.py
	@mkdir -p build
	$(PYTHON) -m benches.netlist $@

build/channel/channel.sp: model/channel.py
	@mkdir -p build/channel
	$(PYTHON) -c "from model import channel; channel.write_ladder('$@')"

lane: build
	$(PYTHON) -m benches.lane --corner $(CORNER) --out build/lane/$(CORNER)

model: build
	$(PYTHON) -m benches.model_bench --corner $(CORNER) --out build/model/$(CORNER)

swing ffe: build
	$(PYTHON) -m benches.$@ --corner $(CORNER) --out build/$@/$(CORNER)

logic:
	$(PYTHON) -m benches.logic --out build/logic

bench: build
	$(PYTHON) -m benches.deck benches/$(B).sp --corner $(CORNER)

channel: build
	$(PYTHON) -m benches.channel_bench

crossed: build
	$(PYTHON) -m benches.crossed

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run signoff/thrisk.toml

test: pytest signoff
	@echo "signoff/pending:"
	@cat signoff/pending

plots: build
	$(PYTHON) -m benches.lane --corner tt --out build/lane/plot --plot doc/eye_tt.png
	$(PYTHON) -c "from model import channel; channel.plot_loss('doc/channel_loss.png')"
	$(PYTHON) -m benches.model_bench --corner ss --out build/model/plot --plot doc/bathtub_ss.png

clean:
	rm -rf build
