# Sizing that is no dict
set sizing {devices}
