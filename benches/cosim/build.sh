#!/bin/sh
# Builds the d_cosim image of the modulator for benches/blocks/cosim_tb.sp.
set -e
cd "$(dirname "$0")/../.."

mkdir -p build/cosim
iverilog -g2012 -o build/cosim/mash_cosim.vvp -s mash_cosim \
    benches/cosim/mash_cosim.sv rtl/mash111.sv rtl/modulus.sv
