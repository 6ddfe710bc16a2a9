"""Link model and lane measurements."""
