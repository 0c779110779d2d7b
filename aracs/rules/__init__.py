"""Guard ring and dummy rule check."""
