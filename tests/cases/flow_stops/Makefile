# Flow that stops at its first step
%:
	@echo "stopping at $@"
	@exit 2
