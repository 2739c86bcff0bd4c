"""Reports on the written libraries and the list of open items."""
