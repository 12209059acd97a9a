# gm/ID tables
.PHONY: gmid
gmid:
	python3 -m dualgain.gmid
