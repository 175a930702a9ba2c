def pytest_configure(config):
    config.addinivalue_line("markers", "ngspice: runs ngspice with the SKY130 models")
