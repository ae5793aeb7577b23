set widths {tail 24}
