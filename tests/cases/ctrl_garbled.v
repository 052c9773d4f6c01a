garbled line with no cell (
