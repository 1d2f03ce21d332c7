"""Block sizing from the device tables and the channel's budgets."""
