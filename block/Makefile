# Chain block through ORFS and our own STA

.PHONY: all clean

all:
	bash run.sh

clean:
	rm -rf ../build/block
