"""Python code of the kraal-hold sample-and-hold."""
