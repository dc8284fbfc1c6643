LOGIC_TOP = seq
LOGIC_SOURCES = rtl/seq.sv
