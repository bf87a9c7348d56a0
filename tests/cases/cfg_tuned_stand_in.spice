* stand-in until the tuner picks the configuration for model die 1 at ss_cold (pattern 0x5a3c96e1, cfg0 is bit 0)
.param cfg_tuned0=1
.param cfg_tuned1=0
.param cfg_tuned2=0
.param cfg_tuned3=0
.param cfg_tuned4=0
.param cfg_tuned5=1
.param cfg_tuned6=1
.param cfg_tuned7=1
.param cfg_tuned8=0
.param cfg_tuned9=1
.param cfg_tuned10=1
.param cfg_tuned11=0
.param cfg_tuned12=1
.param cfg_tuned13=0
.param cfg_tuned14=0
.param cfg_tuned15=1
.param cfg_tuned16=0
.param cfg_tuned17=0
.param cfg_tuned18=1
.param cfg_tuned19=1
.param cfg_tuned20=1
.param cfg_tuned21=1
.param cfg_tuned22=0
.param cfg_tuned23=0
.param cfg_tuned24=0
.param cfg_tuned25=1
.param cfg_tuned26=0
.param cfg_tuned27=1
.param cfg_tuned28=1
.param cfg_tuned29=0
.param cfg_tuned30=1
.param cfg_tuned31=0
