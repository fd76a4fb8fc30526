# Datasheet plots and the demo

.PHONY: demo
demo: all
	signoff sim signoff/mirrortrim.toml link --corner tt --out build/demo
