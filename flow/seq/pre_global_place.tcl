# KEEP THE ACLK BUFFER
# Global placement removes buffers from the synthesised netlist, and the sg13g2_buf_1 that port
# buffering then puts on ACLK makes the tree builder skip the net (CTS-0105). The RTL's sg13g2_buf_4
# is therefore kept, so it drives the port and the root of the ACLK tree. It is marked only after the
# power grid is connected, because global_connect skips a cell that is marked (ODB-0383).
set_dont_touch [get_cells clock_buffer]
