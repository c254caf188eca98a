"""Phase-domain model and measurement code of the solidquad PLL."""
