include mk/ctrl.mk
