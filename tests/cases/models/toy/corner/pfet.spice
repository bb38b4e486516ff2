* toy p-channel device
.model toy_pfet pmos level=1 vto=-0.4
