"""Views of the design that the tool reads and writes."""
