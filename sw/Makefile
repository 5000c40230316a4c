# Dabrel training code: a shared library that Python loads through ctypes (model/train.py, tests/rtl).
# Plain -O2, no -march=native (gcc 12 miscompiles under it on some hosts).
CC ?= gcc
CFLAGS ?= -O2 -Wall -Wextra -std=c11 -fPIC

libdabrel_train.so: train.c train.h dabrel_regs.h
	$(CC) $(CFLAGS) -shared -o $@ train.c

clean:
	rm -f libdabrel_train.so

.PHONY: clean
