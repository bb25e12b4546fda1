# Flow that finishes every step and leaves no report
%:
	@echo "step $@"
