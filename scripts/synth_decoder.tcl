# trim_decoder onto the kit's standard cells, written as JSON for spice_from_json.tcl
set liberty $::env(LIBERTY)
yosys read_liberty -lib $liberty
yosys read_slang rtl/trim_decoder.sv
yosys synth -top trim_decoder -flatten
yosys abc -liberty $liberty
yosys opt_clean -purge
# EN1 is TRIM1 itself; a buffer keeps the pin apart from the bias switch it drives
yosys insbuf -buf sg13g2_buf_1 A X
yosys stat -liberty $liberty
yosys write_json build/decoder/trim_decoder.json

# gate netlist for the Icarus benches
yosys write_verilog -noattr build/decoder/trim_decoder_cells.v
