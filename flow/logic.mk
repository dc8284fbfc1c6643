LOGIC_TOP = adc_logic
LOGIC_SOURCES = rtl/seq.sv rtl/correct.sv rtl/recon.sv rtl/isolate.sv rtl/logic.sv
ALWAYS_ON = isolate
