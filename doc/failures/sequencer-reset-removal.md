# Reset release timed against the clock

## Cause

rst_n went straight to the asynchronous reset pins of every phase register. The first pass of the sequencer through the stock flow had to time its release like a data input, and at the fast corner the removal check of en_ref came out at +0.044 ns against the flow's hold margin of 0.1 ns. The flow mended it with a delay cell on rst_n. That only holds while rst_n really is released in step with the clock, which nothing in the product promises.

## Fix

The sequencer now releases its phase registers through a two-register reset synchroniser. Reset still asserts at once, and its release reaches the phase registers two clock edges later, on paths that start at the clock. The flow's SDC leaves rst_n as a false path. The bench fixture releases RSTN two ticks earlier (1.355 us), so frame 0 still starts at the edge at 1.5 us and every bench keeps its frame timing. The reset test follows the plan from the third clock edge after each release.
