"""Production trim and measurement code of the hoappg receive channel."""
